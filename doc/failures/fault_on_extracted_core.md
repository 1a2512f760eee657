# Replica fault missed once the core was extracted

The planted fault `tests/faults/replica_cascode_at_vdd.patch` moved Mrc's gate
from VCAS to VDD in circuits/bias_mirror.sp only. Once umbgate_core became a
leaf cell with a layout key, every bench of signoff/umbgate.toml simulates the
core from its extracted layout, so the patched schematic no longer reached a
simulation. The clean-clone run of `.ci/run` ended
`fail replica_cascode_at_vdd: no item of spec:replica went from pass to fail`
after 1501 s of fault runs.

Fix: the patch makes the same slip in both views, as a designer drawing from
the faulty schematic would: Mrc's gate strips go to a met3 wire that climbs to
the decap's VDD met4, and the fault's `build = "make layout"` rebuilds the
GDS. In a patched copy `signoff run signoff/umbgate_core.toml --only drc,lvs`
passed both, so the extracted netlist carries the slip, and
`signoff sim signoff/umbgate.toml replica --corner tt,ss_cold,ff_hot
--samples 0` read error_pct 10.72, 7.71 and 11.42 % (1.04 % at tt without
the patch), before mismatch.
