umbgate core alone, supply dips to 0.3 V and returns in 1 us, through 10 and 0.5 ohm
.include ../../circuits/umbgate_core.sp
.option num_threads=1 vntol=1e-4 reltol=3e-3 abstol=1e-7
.param rsupply=10
.csparam corner_vdd={vdd}

* SUPPLY AND REFERENCE
* From the operating point at the corner supply. A dip to 0.3 V returns faster
* than the RC node can follow, so the detector fires on the way back.
Vsupply vdd_src 0 PWL(0 {vdd} 1u {vdd} 2u 0.3 7u 0.3 8u {vdd} 18u {vdd})
Rsupply vdd_src vdd {rsupply}
Iref vdd iref PWL(0 150u 1u 150u 2u 0 7u 0 8u 150u)

* CORE PORTS
.include ../core_alone.inc

.control
save v(vdd) v(vdd_src) v(xcore.clamp_gate) v(xcore.rc)
foreach ohms 10 0.5
  alterparam rsupply = $ohms
  reset
  tran 1n 18u 0 1n
  let gate = v(xcore.clamp_gate)
  let last = length(time) - 1
  let prev = last - 1
  let after = time ge 13u
  let vdd_min_pct = 100 * vecmin(after * v(vdd) + (1 - after) * 10) / corner_vdd
  let vgate_late_v = vecmax(after * gate)
  let above = gate gt 0.3
  let changes = above[1,$&last] - above[0,$&prev]
  let gate_crossings = mean(abs(changes)) * length(changes)
  let isupply_end_ma = 1e3 * (v(vdd_src)[$&last] - v(vdd)[$&last]) / $ohms
  let lead_peak_v = vecmax(v(vdd) - v(xcore.rc))
  let gate_peak_v = vecmax(gate)
  if $ohms = 10
    echo "vdd_min_10_pct = $&vdd_min_pct"
    echo "vgate_late_10_v = $&vgate_late_v"
    echo "gate_crossings_10 = $&gate_crossings"
    echo "isupply_end_10_ma = $&isupply_end_ma"
    echo "lead_peak_10_v = $&lead_peak_v"
    echo "gate_peak_10_v = $&gate_peak_v"
  else
    echo "vdd_min_05_pct = $&vdd_min_pct"
    echo "vgate_late_05_v = $&vgate_late_v"
    echo "gate_crossings_05 = $&gate_crossings"
    echo "isupply_end_05_ma = $&isupply_end_ma"
    echo "lead_peak_05_v = $&lead_peak_v"
    echo "gate_peak_05_v = $&gate_peak_v"
  end
end
.endc
.end
