* tlp_powered_setup
* PULSE SOURCE
* The line and levels of the tlp bench, so both benches drive the same 0.5 A.
.param tlp_open_v=28.8
Vtlp tlp_src 0 PWL(0 0 10n 0 20n {tlp_open_v} 120n {tlp_open_v} 130n 0)
Rtlp tlp_src pad 50

* SUPPLY AND REFERENCE
* The board holds VDD at the corner supply through 10 ohm, so most of the pulse
* current must still leave through the clamp.
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 10
Iref vdd iref 150u

* POWERED DIE IN NORMAL MODE
Xdut pad rfout vdd 0 iref test replica_en lna_off umbgate_analog
Rload rfout 0 50
Rtest test 0 1meg
Xmodes replica_en lna_off vdd 0 mode_pins replica=0 lna_off=0

