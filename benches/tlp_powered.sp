umbgate transmission-line pulse, supply up, pad to ground
.include ../circuits/umbgate_analog.sp
.include mode_pins.sp
.option num_threads=1 vntol=1e-4 reltol=3e-3 abstol=1e-7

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

.control
save v(pad) v(tlp_src) v(vdd) v(xdut.xcore.clamp_gate)

* POSITIVE PULSE
tran 0.05n 125n 0 0.2n
let flat = (time ge 90n) * (time le 110n)
let vpad_pos_peak_v = vecmax(v(pad))
let ipad_pos_a = mean(flat * (v(tlp_src) - v(pad))) / mean(flat) / 50
let vdd_peak_v = vecmax(v(vdd))
let vgate_max_v = vecmax(v(xdut.xcore.clamp_gate))
echo "vpad_pos_peak_v = $&vpad_pos_peak_v"
echo "ipad_pos_a = $&ipad_pos_a"
echo "vdd_peak_v = $&vdd_peak_v"
echo "vgate_max_v = $&vgate_max_v"
wrdata tlp_powered_positive.dat v(pad) v(vdd) v(xdut.xcore.clamp_gate)

* NEGATIVE PULSE
* A fresh run from the operating point at the corner supply.
alterparam tlp_open_v=-28.8
reset
tran 0.05n 125n 0 0.2n
let flat = (time ge 90n) * (time le 110n)
let vpad_neg_peak_v = -vecmin(v(pad))
let ipad_neg_a = mean(flat * (v(pad) - v(tlp_src))) / mean(flat) / 50
echo "vpad_neg_peak_v = $&vpad_neg_peak_v"
echo "ipad_neg_a = $&ipad_neg_a"
wrdata tlp_powered_negative.dat v(pad) v(vdd)
.endc
.end
