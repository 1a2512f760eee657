# Kit cells missing under the decoder's cell netlist

The converted decoder was first given to signoff as a [[cell]] with
`netlist = "build/decoder/test_decoder.sp"`. signoff included the file as it
is, but supplied no sky130_fd_sc_hd cells for it, and ngspice stopped on
"unknown subckt ... sky130_fd_sc_hd__mux2_1". signoff supplies kit cells for
the instances that it finds in the deck and the files the deck includes, and
a cell's netlist is not among them.

Fix: circuits/umbgate.sp includes build/decoder/test_decoder.sp itself, and
the decoder has no [[cell]] entry. signoff then finds the kit cells and
supplies them, as it does for benches/mode_pins.sp.
