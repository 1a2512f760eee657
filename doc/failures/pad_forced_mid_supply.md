# Pad leakage read at mid-supply

The testmode bench first forced the pad to half the supply through its 50 ohm
source for the LNA-off leakage reading. At that bias the kit's diode models
returned a pad current at the level of the solver's rounding rather than a
leakage that the tester could compare, so the figure could not hold a row.
The development runs that showed it were not kept.

Fix: the pad is held at 0 V through the same 50 ohm source. Dn then sits at
zero bias and Dp is reverse-biased by the full supply, so the pad current is
Dp's leakage, read from 0.005 to 0.37 nA over the five corners.
