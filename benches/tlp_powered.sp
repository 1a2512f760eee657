umbgate transmission-line pulse, supply up, pad to ground, and the clamp's release
.include ../circuits/umbgate_analog.sp
.include mode_pins.sp
.option num_threads=1 vntol=1e-4 reltol=3e-3 abstol=1e-7
.csparam corner_vdd={vdd}

.include tlp_powered_setup.inc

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

* The same pulse again, run on to 3 us after it with the release rows over the
* last microsecond. The refiring after a release shows only with a fine step,
* so 1 ns at most. The pulse's falling edge is stiff (the diodes let go and M1's
* gate is kicked through the DC block), and with a
* 0.5 or 1 ns step the run stalls there at some corners, so it keeps 0.2 ns.
reset
tran 0.05n 3.13u 0 0.2n
let late = time ge 2.13u
let vdd_min_pos_pct = 100 * vecmin(late * v(vdd) + (1 - late) * 10) / corner_vdd
let vgate_late_pos_v = vecmax(late * v(xdut.xcore.clamp_gate))
echo "vdd_min_pos_pct = $&vdd_min_pos_pct"
echo "vgate_late_pos_v = $&vgate_late_pos_v"

* NEGATIVE PULSE
* Fresh runs from the operating point at the corner supply.
alterparam tlp_open_v=-28.8
reset
tran 0.05n 125n 0 0.2n
let flat = (time ge 90n) * (time le 110n)
let vpad_neg_peak_v = -vecmin(v(pad))
let ipad_neg_a = mean(flat * (v(pad) - v(tlp_src))) / mean(flat) / 50
echo "vpad_neg_peak_v = $&vpad_neg_peak_v"
echo "ipad_neg_a = $&ipad_neg_a"
wrdata tlp_powered_negative.dat v(pad) v(vdd)

reset
tran 0.05n 3.13u 0 0.2n
let late = time ge 2.13u
let vdd_min_neg_pct = 100 * vecmin(late * v(vdd) + (1 - late) * 10) / corner_vdd
let vgate_late_neg_v = vecmax(late * v(xdut.xcore.clamp_gate))
echo "vdd_min_neg_pct = $&vdd_min_neg_pct"
echo "vgate_late_neg_v = $&vgate_late_neg_v"
.endc
.end
