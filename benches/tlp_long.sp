umbgate long transmission-line pulse, unpowered, clamp on-time
.include ../circuits/umbgate_analog.sp
.option num_threads=1 vntol=1e-4 abstol=1e-7

* PULSE SOURCE
* The 50 ohm line and +0.5 A level of the tlp bench, held for 1 us so that the
* clamp lets go under the pulse at every corner.
.param tlp_open_v=28.8
Vtlp tlp_src 0 PWL(0 0 10n 0 20n {tlp_open_v} 1020n {tlp_open_v} 1030n 0)
Rtlp tlp_src pad 50

* UNPOWERED DIE
Xdut pad rfout vdd 0 iref test replica_en lna_off umbgate_analog
Rload rfout 0 50
Riref iref 0 1meg
Rtest test 0 1meg
Rreplica replica_en 0 1meg
Rlna_off lna_off 0 1meg

.control
save v(pad) v(tlp_src) v(vdd) v(xdut.xcore.clamp_gate)

* After the release VDD climbs on the decap and the pad with it, towards levels
* where the real die would break down, which the kit's models do not show. The
* run stops at 6 V on the pad, well past the release, because the rest is slow
* and says nothing.
stop when v(pad) > 6
tran 0.05n 1040n 0 0.2n

* ON-TIME
* The clamp is on while its gate is above VDD/2. Its on-time is the time spent
* there from the start of the edge to the end of the flat top, so a clamp that
* never lets go within the pulse reads the whole 1 us, a lower bound.
let pulse = (time ge 10n) * (time le 1020n)
let on = (v(xdut.xcore.clamp_gate) gt v(vdd) / 2) * pulse
let clamp_on_ns = vecmax(integ(on)) * 1e9
let clamp_released = vecmax((v(xdut.xcore.clamp_gate) lt v(vdd) / 2) * (time ge 100n) * (time le 1020n))

* PAD HELD
* VDD starts to climb as soon as the gate sags, tens of ns before the gate
* reaches VDD/2, so the time until the pad passes the 3.6 V limit is printed
* too, counted from the first time the gate was on. A pad that never passes
* it reads the time to the end of the flat top.
let on_at = vecmin(on * time + (1 - on) * 1020n)
let over = (v(pad) gt 3.6) * (time ge 30n) * (time le 1020n)
let limit_at = vecmin(over * time + (1 - over) * 1020n)
let pad_held_ns = (limit_at - on_at) * 1e9

* PAD
* Peak over the 240 ns that the clamp must stay on, from the start of the edge
let held = (time ge 10n) * (time le 250n)
let vpad_peak_v = vecmax(held * v(pad))
let flat = (time ge 100n) * (time le 250n)
let ipad_a = mean(flat * (v(tlp_src) - v(pad))) / mean(flat) / 50

echo "clamp_on_ns = $&clamp_on_ns"
echo "clamp_released = $&clamp_released"
echo "pad_held_ns = $&pad_held_ns"
echo "vpad_peak_v = $&vpad_peak_v"
echo "ipad_a = $&ipad_a"
.endc
.end
