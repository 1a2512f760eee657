# Replica bench read the core's ground drop as LNA current

Once the pad core became one subcircuit with one VSS, the source coil's
resistor Rls returns to the core's VSS (vss_core), which reaches the bench
ground through the 0.2 ohm VSS rail estimate. The replica bench still took the
LNA current as v(xdut.ls_mid)/rls against ground, so the rail drop of the
whole core current (about 0.65 mV) was added to the 1.5 mV across Rls. At tt
it printed `ilna_ma = 4.29` and `error_pct = -29.9` while the LNA drew
2.97 mA, and the replica row missed at every corner, the crossing corners
included.

Fix: the bench reads the drop across Rls alone,
`(v(xdut.ls_mid) - v(xdut.vss_core))/rls`. With it the bench reads 2.974 mA
and +1.04 % at tt (`signoff sim signoff/umbgate.toml replica --corner tt
--samples 0`), the figures of the first cut before the core change.
