# Pad forced at mid-supply read a current of rounding

The first testmode bench forced the pad to half the supply through its 50 ohm
source, so that one reading would reverse-bias both diode groups. At the
operating point the pad drew 2.86 uA at tt, in proportion to the pad voltage
(0.32 uA at 0.1 V, 1.43 uA at 0.45 V, 5.72 uA at 1.8 V). All of it entered
the Dp group through Rdp, yet the diodes' own currents summed to 14 pA and
none of it reached VDD. The same group alone, outside the level, drew the
same 2.86 uA to ground, while two of the kit's pd2nw_05v5 diodes placed at
the top level drew none. The kit's diode subcircuit carries a series
resistance of 600e-12 ohm (`rs_int`), which is the likely source of a
conductance that large, but this was not confirmed.

The current also stalled the transient. With the pad at 0.9 V the level
without the decoder stopped after 2.5 ns ("tran simulation(s) aborted"), and
the whole bench on the extracted core had not reached 300 ns after 20 minutes.
With the pad at 0 V the same level stayed at rest, 17 time points for 40 ns.

Fix: the testmode bench holds the pad at 0 V through its source, where the
tester's 50 ohm termination leaves it, and reads the pad current there. The
Dp group is then reverse-biased by the full supply and the Dn group sits at
zero bias.
