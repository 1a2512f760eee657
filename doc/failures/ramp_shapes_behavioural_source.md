# Ramp-shapes bench stepped the supply

The first deck of `benches/events/ramp_shapes.sp` chose between its two supply
shapes with a behavioural source, `V = shape * v(vdd_exp) + (1 - shape) *
v(vdd_linear)`, fed by an exponential and a linear source. Its first run in
`make supply-events` printed clamp-gate figures for a supply that was not the
one asked for: VDD reached 1 V within 13 ns instead of rising over
microseconds, so the figures were those of a step, not of a ramp. The reason
inside ngspice was not found.

Fix: the two shapes are independent sources in series, each with its level
scaled by the parameter (`EXP(0 {1.98 * shape} ...)` and `PWL(... {1.98 * (1 -
shape)})`), so the one not in use stays at 0 V. The bench also prints
`vdd_half_us`, the time at which VDD passes half the supply, so that a stepped
supply shows in the figures. The rerun is named in doc/esd_sizing.md, "Supply
events".
