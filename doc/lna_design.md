# LNA design

The LNA is an inductively degenerated cascode. M1 is 160 fingers of 2 um at
L = 0.25 um (320 um), biased at 3 mA from a 1:20 mirror, so it runs at a gm/ID
of about 12.4 and an fT near 14 GHz (gm 37 mS, Cgg 424 fF at 3 mA and tt,
from operating-point runs of M1 alone with the sign-off's ngspice settings). The cascode M2 is 80 fingers of 2 um at
minimum length. Md and Mr are 8 fingers of M1 each. The finger length and L
come from the gm/ID tables (`make tables`), with L = 0.25 um set by the
replica's mismatch budget rather than by NF.

## Matching

The input is matched by Lg = 7.75 nH and Ls = 0.5 nH, both at Q 15, against
Cgs of M1, the 3.6 pF DC block and everything on the pad. The real part is
the degeneration's omega_T Ls (about 44 ohm) plus the coil and gate
resistances (about 10 ohm). On the extracted core the pad carries 572 to
699 fF besides the gate path (diodes, their ladders' wiring and the 35 fF of
pad metal), and the match is tuned with it in place. Lg and the pad
capacitance form an L-section ahead of the gate, so the pad is part of the
match rather than a load on it.

The output tank is Ld = 3.9 nH at Q 8 (Rp about 478 ohm), resonated by M2's
drain, the drain wiring and the divider. C1 (two plates of 17.75 um, 1.28 pF
at the nominal MIM corner) and C2 (two plates of 25 um, 2.53 pF) divide
50 ohm up to about 440 ohm, so the load takes about half the signal current.

| Coil | L | Q | Series R at 2.44 GHz |
|---|---|---|---|
| Lg | 7.75 nH | 15 | 7.9 ohm |
| Ls | 0.5 nH | 15 | 0.51 ohm |
| Ld | 3.9 nH | 8 | 7.5 ohm |

## Receive margin

At a fixed 3 mA and a fixed pad, the gain goes as (fT/f)^2 Rp / (4 Re Zs).
With the divider matching Rp to 50 ohm its ratio adds nothing, so the load
tank's Rp is the lever, and Ld went from 3 nH (Rp 368 ohm) to 3.9 nH. The
tank's peak is set by the MIMs, whose corners move it by about 11 %: we
centred it between the high and the low MIM corner, at 2.35 GHz for ss_hot
and 2.57 GHz for ff_cold, so that the band sits on the flank at both.

The tuning was found with AC and .noise runs of copies of the sign-off's
sparam and noise decks, with the coil parameters and the plates changed, at
all five corners on the capacitance-only extraction. The first set tried,
from the review of the built design, put the tank below the band
(doc/failures/retune_tank_below_band.md).

| Corner | S21 at 2.44 GHz | Least S21, 2.40 to 2.48 GHz | Worst S11 | NF | NF before |
|---|---|---|---|---|---|
| tt | 14.58 dB | 14.47 dB | -15.99 dB | 2.45 dB | 2.48 dB |
| ss_cold | 14.76 dB | 14.38 dB | -19.49 dB | 1.88 dB | 1.91 dB |
| ss_hot | 13.43 dB | 13.06 dB | -17.75 dB | 3.04 dB | 3.08 dB |
| ff_hot | 13.54 dB | 13.19 dB | -13.37 dB | 2.91 dB | 2.94 dB |
| ff_cold | 14.87 dB | 14.53 dB | -14.75 dB | 1.81 dB | 1.84 dB |

The figures are from `signoff sim signoff/umbgate.toml sparam noise --corner
tt,ss_cold,ss_hot,ff_hot,ff_cold` on revision daa9966, on the
capacitance-only extraction of the core, and the clean-clone CI run of
5720ade (README) read the same to the fourth decimal. NF before is the tuning of Ld 3 nH,
C1 22.2 um, C2 28.6 um and Lg 8 nH on revision b8a2fa9, from the same
benches. S21 gained 1.8 dB at ss_hot, NF fell at every corner, and the own
rows s21_margin (12.5 dB at 2.44 GHz) and s21_band (12.0 dB over the band)
hold that margin at every corner. S22 is -8.1 dB at the fast corners and
-18.8 dB at tt, because the tank's peak moves with the MIM corner while the
divider's ratio does not.

On the core extracted with resistance (`make rc-check` on revision daa9966)
S21 reads 14.39 dB at tt and 13.31 dB at ss_hot, the least S21 over the band
14.28 and 12.94 dB, NF 2.63 and 3.22 dB and the worst S11 -15.49 and
-17.09 dB, so both own rows and the specification's rows hold there too
(doc/layout.md, "RC check").

## Stability

The sparam bench sweeps 0.1 to 30 GHz in 20 MHz steps and prints the
frequency of the least K (`k_min_freq_ghz`). With the new tuning the least K
is 3.41 at 4.26 GHz at ff_cold and 3.97 to 4.83 at the other corners, and
|delta| is at most 0.9938, reached at 0.1 GHz where both ports reflect
through the DC block and the divider (same run as the table above). The
coils are lumped with no self-resonance, so the top of the sweep shows the
devices and the wiring only.

## Noise

The noise bench refers the added noise to the source EMF and adds the 290 K
source in the measurement. The contributions below are each device's share of
F - 1 at 2.44 GHz, from copies of the noise bench's sign-off deck of revision
daa9966 (capacitance-only extraction of the core, every block as
transistors) with `.noise` at the single point 2.44 GHz and a per-device
summary. Resistors are at the corner temperature. Rb is the core's
res_high_po, found in the extracted netlist by its nodes.

| Source | tt | ss_hot |
|---|---|---|
| M1 channel and body | 0.380 | 0.510 |
| Lg series loss | 0.208 | 0.256 |
| M2 | 0.080 | 0.139 |
| Ld series loss | 0.030 | 0.043 |
| M1 gate resistance estimate | 0.026 | 0.031 |
| Rb (res_high_po) | 0.015 | 0.016 |
| Ls series loss | 0.008 | 0.010 |
| Pad diode and rail estimates | 0.009 | 0.012 |
| Everything else | 0.002 | 0.004 |
| F - 1 | 0.757 | 1.020 |
| NF | 2.45 dB | 3.05 dB |

The point NF of the noise bench is 2.45 dB at tt and 3.04 dB at ss_hot on the
same revision. On the first cut's schematic, with about 90 fF on the pad,
it was 2.21 dB and 2.70 dB. Between the two stand the protection's redrawn
ladders (0.5 to 0.6 pF more on the pad) and the core's extracted wiring. We
have not split the difference between them. The pad diodes add no noise of their own in the kit's
models, and their loss is included through their series resistance.

## Cascode bias

VCAS is one Mdc finger at Mdc's current density stacked on a res_high_po
resistor, fed from the reference through a pfet mirror. It settles at 1.25 to
1.35 V over the corners rather than the 1.1 V first planned, because Mdc's
Vgs with its source near 0.4 V is 0.87 to 0.96 V in the kit's models. The
drains of M1, Md and Mr sit at 0.37 to 0.42 V at every corner (replica bench).
