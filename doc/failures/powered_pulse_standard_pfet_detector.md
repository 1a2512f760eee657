# Powered pulse: a standard PMOS detector fired at 2.8 V

With VDD held at 1.8 V through 10 ohm, +0.5 A took the pad to 7.86 V at tt
and the clamp gate stayed at 24 mV (`signoff sim signoff/umbgate.toml
tlp_powered --corner tt --schematic`). The RC node starts at VDD, so the
detector inverter, tripping near 0.37 of VDD, needs VDD near 4.9 V.

We first expected VDD to rise about 1 mV times t squared (t in ns) on the
edge. The run shows about 0.42 V/ns once Dp conducts, because the 25 pF
decap is charged by a current in the tenths of an ampere. The clamp must be
on within about 1 ns of VDD passing 1.8 V, with VDD at most about 0.45 V up.

Attempt 1: a strong PMOS (8 um, L 0.25) against a weak NMOS (0.42 by 4 um),
which trips near VDD - |Vtp|, and a 16 um plate discharge. The kit's
pfet_01v8 has |Vtp| near 1 V, so it fired only with VDD at 2.8 V. The pad
reached 5.11 V at tt (same command, schematic).
