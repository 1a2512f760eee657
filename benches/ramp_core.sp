umbgate core alone, supply ramps to 1.98 V and to the corner supply, clamp gate held off
.include ../circuits/umbgate_core.sp
.option num_threads=1
.param ramp_top=1.98
.csparam corner_vdd={vdd}

* SUPPLY AND REFERENCE
* The first ramp ends at 1.98 V at every corner, the top of the supply range.
* A second run ramps to the corner's own supply, a slower edge for the detector.
Vsupply vdd_src 0 PWL(0 0 10u {ramp_top} 20u {ramp_top})
Rsupply vdd_src vdd 0.5
Iref vdd iref PWL(0 0 10u 150u)

* CORE PORTS
* Pad groups at VSS, LNA gate, source and cascode gate at VSS, drain at VDD,
* and the test pin open through 1 Mohm.
Xcore 0 0 vdd vdd 0 0 0 0 vdd iref vcas 0 0 test umbgate_core
Rvcas vcas 0 1meg
Rtest test 0 1meg

.control
save v(vdd) v(xcore.clamp_gate)
tran 10n 20u 0 20n
let gate_top = vecmax(v(xcore.clamp_gate))
let vdd_at_peak_top = vecmax((v(xcore.clamp_gate) ge gate_top) * v(vdd))

alterparam ramp_top = $&corner_vdd
reset
tran 10n 20u 0 20n
let gate_corner = vecmax(v(xcore.clamp_gate))
let gate_top = tran1.gate_top
let vdd_at_peak_top = tran1.vdd_at_peak_top

let vgate_max_v = (gate_top ge gate_corner) * gate_top + (gate_top lt gate_corner) * gate_corner
echo "vgate_max_v = $&vgate_max_v"
echo "vgate_corner_ramp_v = $&gate_corner"
echo "vdd_at_peak_v = $&vdd_at_peak_top"
.endc
.end
