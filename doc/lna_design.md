# LNA design

The LNA is an inductively degenerated cascode. M1 is 160 fingers of 2 um at
L = 0.25 um (320 um), biased at 3 mA from a 1:20 mirror, so it runs at a gm/ID
of about 12.4 and an fT near 14 GHz (gm 37 mS, Cgg 424 fF at 3 mA and tt,
from operating-point runs of M1 alone with the sign-off's ngspice settings). The cascode M2 is 80 fingers of 2 um at
minimum length. Md and Mr are 8 fingers of M1 each. The finger length and L
come from the gm/ID tables (`make tables`), with L = 0.25 um set by the
replica's mismatch budget rather than by NF.

## Matching

The input is matched by Lg = 8 nH and Ls = 0.5 nH, both at Q 15, against
Cgs of M1, the 3.6 pF DC block and everything on the pad. The real part is
the degeneration's omega_T Ls (about 44 ohm) plus the coil and gate
resistances (about 10 ohm). The pad carries about 90 fF besides the gate path,
and the match was tuned with it in place.

The output tank is Ld = 3 nH at Q 8 (Rp about 370 ohm) resonated by M2's drain,
the drain wiring and the divider. C1 (2.0 pF) and C2 (3.3 pF) divide 50 ohm up
to about Rp, so the load takes half the signal current.

| Coil | L | Q | Series R |
|---|---|---|---|
| Lg | 8 nH | 15 | 8.2 ohm |
| Ls | 0.5 nH | 15 | 0.51 ohm |
| Ld | 3 nH | 8 | 5.75 ohm |

## Stability

The sparam bench sweeps 0.1 to 30 GHz in 20 MHz steps and prints the
frequency of the least K (`k_min_freq_ghz`). At tt the least K is 5.19 at
5.30 GHz, and K stays above 25 from 12 to 30 GHz (`signoff sim
signoff/umbgate.toml sparam --corner tt`, schematic). The coils are lumped
with no self-resonance, so the top of the sweep shows the devices and the
wiring estimates only.

## Noise

The noise bench refers the added noise to the source EMF and adds the 290 K
source in the measurement. The contributions below are each device's share of
F - 1, from `.noise` over 2.43 to 2.45 GHz on the schematic with all blocks as
transistors (`signoff sim signoff/umbgate.toml noise --corner tt`, then the
per-device summary of the same deck). Resistors are at the corner temperature.

| Source | tt | ss_hot |
|---|---|---|
| M1 channel and body | 0.356 | 0.499 |
| Lg series loss | 0.171 | 0.206 |
| M2 | 0.043 | 0.082 |
| Ld series loss | 0.032 | 0.048 |
| M1 gate resistance estimate | 0.020 | 0.024 |
| Rb (res_high_po) | 0.018 | 0.020 |
| Ls series loss | 0.007 | 0.008 |
| F - 1 | 0.650 | 0.891 |
| NF | 2.17 dB | 2.77 dB |

The point NF at 2.44 GHz from the noise bench is 2.21 dB at tt and 2.70 dB at
ss_hot. With the 1 ohm gate resistance estimate shorted in a copy of the same
deck it reads 2.08 dB and 2.64 dB, so the estimate costs 0.06 to 0.13 dB. The
pad diodes add no noise of their own in the kit's models, and their loss is
included through their series resistance.

## Cascode bias

VCAS is one Mdc finger at Mdc's current density stacked on a res_high_po
resistor, fed from the reference through a pfet mirror. It settles at 1.25 to
1.35 V over the corners rather than the 1.1 V first planned, because Mdc's
Vgs with its source near 0.4 V is 0.87 to 0.96 V in the kit's models. The
drains of M1, Md and Mr sit at 0.37 to 0.42 V at every corner (replica bench).
