umbgate transmission-line pulse, supply up, pad to ground, run on to 10 us
.include ../../circuits/umbgate_analog.sp
.include ../mode_pins.sp
.option num_threads=1 vntol=1e-4 reltol=3e-3 abstol=1e-7
.csparam corner_vdd={vdd}

.include ../tlp_powered_setup.inc

.control
save v(pad) v(vdd) v(xdut.xcore.clamp_gate) v(xdut.xcore.rc)
foreach open_v 28.8 -28.8
  alterparam tlp_open_v = $open_v
  reset
  tran 0.05n 10.13u 0 0.2n
  let gate = v(xdut.xcore.clamp_gate)
  let last = length(time) - 1
  let prev = last - 1
  let after = time ge 5u
  let vdd_min_pct = 100 * vecmin(after * v(vdd) + (1 - after) * 10) / corner_vdd
  let vgate_late_v = vecmax(after * gate)
  let above = gate gt 0.3
  let changes = above[1,$&last] - above[0,$&prev]
  let gate_crossings = mean(abs(changes)) * length(changes)
  let isupply_end_ma = 1e3 * (corner_vdd - v(vdd)[$&last]) / 10
  let lead_peak_v = vecmax(v(vdd) - v(xdut.xcore.rc))
  if $open_v > 0
    echo "vdd_min_pos_pct = $&vdd_min_pct"
    echo "vgate_late_pos_v = $&vgate_late_v"
    echo "gate_crossings_pos = $&gate_crossings"
    echo "isupply_end_pos_ma = $&isupply_end_ma"
    echo "lead_peak_pos_v = $&lead_peak_v"
  else
    echo "vdd_min_neg_pct = $&vdd_min_pct"
    echo "vgate_late_neg_v = $&vgate_late_v"
    echo "gate_crossings_neg = $&gate_crossings"
    echo "isupply_end_neg_ma = $&isupply_end_ma"
    echo "lead_peak_neg_v = $&lead_peak_v"
  end
end
.endc
.end
