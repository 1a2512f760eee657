umbgate core alone, supply brought up in 1 us through 10 ohm, clamp released for good
.include ../circuits/umbgate_core.sp
.option num_threads=1 vntol=1e-4 reltol=3e-3 abstol=1e-7
.csparam corner_vdd={vdd}

* SUPPLY AND REFERENCE
* A regulator that starts in a microsecond. The detector fires on any ramp this
* fast, so the clamp must turn on and then let go.
Vsupply vdd_src 0 PWL(0 0 1u {vdd} 10u {vdd})
Rsupply vdd_src vdd 10
Iref vdd iref PWL(0 0 1u 150u)

* CORE PORTS
.include core_alone.inc

.control
save v(vdd) v(vdd_src) v(xcore.clamp_gate) v(xcore.rc)

* The refiring after a release shows only with a fine step, so 1 ns at most.
tran 1n 10u 0 1n
let gate = v(xcore.clamp_gate)
let last = length(time) - 1
let prev = last - 1

* RELEASE ROWS
* From 5 us to the end, both continuously.
let after = time ge 5u
let vdd_min_pct = 100 * vecmin(after * v(vdd) + (1 - after) * 10) / corner_vdd
let vgate_late_v = vecmax(after * gate)

* PRINTED
let above = gate gt 0.3
let changes = above[1,$&last] - above[0,$&prev]
let gate_crossings = mean(abs(changes)) * length(changes)
let isupply_end_ma = 1e3 * (v(vdd_src)[$&last] - v(vdd)[$&last]) / 10
let lead_peak_v = vecmax(v(vdd) - v(xcore.rc))
echo "vdd_min_pct = $&vdd_min_pct"
echo "vgate_late_v = $&vgate_late_v"
echo "gate_crossings = $&gate_crossings"
echo "isupply_end_ma = $&isupply_end_ma"
echo "lead_peak_v = $&lead_peak_v"
wrdata powerup.dat v(vdd) v(xcore.clamp_gate) v(xcore.rc)
.endc
.end
