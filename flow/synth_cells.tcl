set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set avoid {*lpflow* *probe*}

# ELABORATE
yosys read_liberty -lib $liberty
yosys read_slang rtl/test_decoder.sv
yosys hierarchy -check -top test_decoder
yosys synth -top test_decoder -flatten

# MAP TO KIT CELLS
yosys dfflibmap -liberty $liberty -dont_use [lindex $avoid 0] -dont_use [lindex $avoid 1]
yosys abc -liberty $liberty -dont_use [lindex $avoid 0] -dont_use [lindex $avoid 1]
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# Port nets with two names still come out as assign statements, which the converter refuses.
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr build/decoder/test_decoder.v
