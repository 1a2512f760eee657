umbgate transmission-line pulse, unpowered, pad to ground
.include ../circuits/umbgate_analog.sp
.option num_threads=1 vntol=1e-4 reltol=3e-3 abstol=1e-7

* PULSE SOURCE
* 50 ohm line, 10 ns rise, 100 ns flat. The open-circuit level of 28.8 V
* drives at least 0.5 A into any pad below 3.8 V in either polarity, so every
* pad that meets the 3.6 V rows carries a true 0.5 A or a little more. The
* current delivered on the flat top is printed and held by its own rows.
.param tlp_open_v=28.8
Vtlp tlp_src 0 PWL(0 0 10n 0 20n {tlp_open_v} 120n {tlp_open_v} 130n 0)
Rtlp tlp_src pad 50

* UNPOWERED DIE
* VDD has no source. The pins that the unpowered decoder and tester would
* leave low go to VSS through 1 Mohm.
Xdut pad rfout vdd 0 iref test replica_en lna_off umbgate_analog
Rload rfout 0 50
Riref iref 0 1meg
Rtest test 0 1meg
Rreplica replica_en 0 1meg
Rlna_off lna_off 0 1meg

.control
save v(pad) v(tlp_src) v(vdd) v(xdut.vdd_esd) v(xdut.vss_core)

* POSITIVE PULSE
* The run ends 5 ns into the falling edge: the peak, the flat top and the
* drops are all read before it, and the extracted core makes every ns costly.
tran 0.05n 125n 0 0.2n
let flat = (time ge 90n) * (time le 110n)
let vpad_pos_peak_v = vecmax(v(pad))
let pos_peak_time_ns = vecmax((v(pad) ge vpad_pos_peak_v) * time) * 1e9 - 10
let vdd_peak_v = vecmax(v(vdd))
let ipad_pos_a = mean(flat * (v(tlp_src) - v(pad))) / mean(flat) / 50
let diode_drop_v = mean(flat * (v(pad) - v(xdut.vdd_esd))) / mean(flat)
let rail_drop_v = mean(flat * (v(xdut.vdd_esd) - v(vdd) + v(xdut.vss_core))) / mean(flat)
let clamp_drop_v = mean(flat * (v(vdd) - v(xdut.vss_core))) / mean(flat)
echo "vpad_pos_peak_v = $&vpad_pos_peak_v"
echo "pos_peak_time_ns = $&pos_peak_time_ns"
echo "vdd_peak_v = $&vdd_peak_v"
echo "ipad_pos_a = $&ipad_pos_a"
echo "diode_drop_v = $&diode_drop_v"
echo "rail_drop_v = $&rail_drop_v"
echo "clamp_drop_v = $&clamp_drop_v"
wrdata tlp_positive.dat v(pad) v(vdd)

* NEGATIVE PULSE
* A fresh run, so the die starts unpowered again.
alterparam tlp_open_v=-28.8
reset
tran 0.05n 125n 0 0.2n
let flat = (time ge 90n) * (time le 110n)
let vpad_neg_peak_v = -vecmin(v(pad))
let ipad_neg_a = mean(flat * (v(pad) - v(tlp_src))) / mean(flat) / 50
echo "vpad_neg_peak_v = $&vpad_neg_peak_v"
echo "ipad_neg_a = $&ipad_neg_a"
wrdata tlp_negative.dat v(pad) v(xdut.vss_core)
.endc
.end
