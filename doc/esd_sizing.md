# Protection sizing

The pad has four p+/n-well stripes to VDD (Dp) and four n+/p-well stripes from
VSS (Dn). A positive pulse flows through Dp into VDD, through the rail clamp and
out on VSS. A negative pulse flows from VSS through Dn. The clamp is a 2520 um
nfet_01v8 whose gate is driven by an RC detector and three inverters, and a
25.8 pF MIM bank on VDD holds the unpowered rail while the chain turns the
clamp on. Every figure below is from the schematic.

## Pad diodes

Each stripe is 10 um by 0.5 um (area 5 um2, perimeter 21 um), so each diode has
84 um of perimeter. At 0.5 A that is 6 mA per um.

The kit publishes no pulse rating for its diodes. We design to at most 10 mA
per um of junction perimeter. That is a quarter of the lowest TLP failure
current per width (40 mA/um) in Table 3 of "GGSCRs: GGNMOS Triggered Silicon
Controlled Rectifiers for ESD Protection in Deep Sub-Micron CMOS Processes"
(EOS/ESD Symposium 2001, section II.g). That table is for SCRs, which conduct
through forward-biased junctions as the diodes do, but it is not a diode
measurement, so the derating is wide.

The kit's plain diode models drop 1.0 to 1.1 V at 0.5 A whatever their size,
so the pulse bench cannot size the stripes. The series resistance comes from
the kit's diode_pd2nw_05v5_esd and diode_pw2nd_05v5_esd subcircuits, which put
1.1101 ohm in series with each diode. The level above divides that by the
number of units (`esd_units = 4`), giving 0.28 ohm, or 0.14 V at 0.5 A.

Diode capacitance at 2.44 GHz, from an AC run of esd_diodes alone with 1 V AC
on each pad terminal (`ngspice -b` on a scratch deck with the corner's model
header):

| Corner | Dp, VDD at 1.8 V | Dp, VDD at 0 V | Dn at 0 V | Total at 0 V |
|---|---|---|---|---|
| tt | 15.2 fF | 23.1 fF | 30.0 fF | 53.1 fF |
| ss_cold | 15.7 fF | 23.1 fF | 32.8 fF | 55.9 fF |
| ff_hot | 14.3 fF | 22.7 fF | 26.2 fF | 48.9 fF |

With 35 fF of pad metal the pad carries about 90 fF against the 250 fF budget.

## Rail clamp

The clamp is 21 instances of 24 fingers of 5 um (2520 um). L was taken from the
table below, for 2500 um of one finger pattern at Vgs = 0 and Vds = 1.98 V at
ff_hot, and at Vgs = Vds = 1.5 V at ss_hot. It comes from a one-off operating
point sweep (`ngspice -b` on a scratch deck with the kit's ff and ss sections
at 85 C, ngbehavior=hsa as signoff sets it).

| L (um) | Off current at ff_hot | On current at ss_hot, 1.5 V |
|---|---|---|
| 0.15 | 0.236 uA | 0.718 A |
| 0.18 | 0.058 uA | 0.592 A |
| 0.20 | 0.052 uA | 0.596 A |
| 0.25 | 0.019 uA | 0.486 A |
| 0.30 | 0.015 uA | 0.442 A |

We use L = 0.18 um. It carries 0.5 A below 1.5 V at ss_hot with a quarter of
the off current of minimum length, and keeps a tenfold margin on the 0.6 uA
clamp budget. Note that the off current depends on ngbehavior. Without hsa the
same devices read about 0.01 uA, so leakage must be judged through signoff.

## Trigger

The detector is res_high_po (0.69 um by 271 um, 128 kohm) from VDD to the RC
node and a 40 by 40 um MIM (3.2 pF) to VSS. The ramp bench derives the time
constant from the RC node's lag behind the 0.198 V/us ramp.

| Corner | Time constant |
|---|---|
| tt | 0.416 us |
| ss_cold | 0.508 us |
| ss_hot | 0.539 us |
| ff_hot | 0.330 us |
| ff_cold | 0.310 us |

The first inverter (PMOS 2/0.25 um, NMOS 8/0.15 um) trips below half of VDD at
every corner. The fraction below is from a DC sweep of that inverter alone
(`ngspice -b` on a scratch deck), at supplies of 0.3, 0.4, 0.5, 0.9, 1.62 and
1.98 V.

| Corner | Trip point as a fraction of VDD |
|---|---|
| tt | 0.30 0.33 0.36 0.39 0.38 0.36 |
| ss_cold | 0.48 0.44 0.39 0.38 0.38 0.37 |
| ss_hot | 0.28 0.34 0.37 0.40 0.39 0.36 |
| ff_hot | 0.40 0.41 0.41 0.39 0.37 0.34 |
| ff_cold | 0.47 0.42 0.37 0.37 0.37 0.35 |

A trip point near 0.37 of VDD holds the clamp on for about 0.46 time constants
after the rail settles, which is 143 ns at ff_cold. That covers the 120 ns of
the pulse, though not the 200 ns on-time that the plan asked for.

The third inverter's PMOS is 200/0.25 um. At L = 0.15 um the same device leaked
5.6 uA at ff_hot, so every PMOS that is off when powered has L = 0.25 um or
more. A 50 kohm res_high_po from the clamp gate to VSS holds the clamp off with
no supply.

### Start-up on the pulse edge

In the first cut the unpowered VDD rose about 1.6 V/ns on the pulse edge
(50 mA into 25 pF), and the second inverter's output followed VDD before the
first inverter's output did. The clamp gate fell back while VDD ran to 1.9 V,
and the pad peaked at 3.1 V at tt, 0.4 V above its steady level. Two MIM
plates fix the start-up state: 0.14 pF from the first inverter's output to VDD
and 1.3 pF from the second inverter's output to VSS. The pad peak now sits at
the top of the edge and within 10 mV of the steady level, and the ramp bench
still holds the clamp gate below 0.07 V at every corner.

## Supply decap

Eight 40 by 40 um MIM plates give 25.8 pF nominal, 22.8 pF at low cap and
28.8 pF at high cap, from the kit's MIM area and edge parameters. MIM was
chosen over MOS so that the pulse puts no stress on thin oxide.

## Results

Schematic, whole umbgate_analog, from
`signoff sim signoff/umbgate.toml tlp --corner CORNER` and the same for ramp
and leakage. The pulse source is a 50 ohm line whose open-circuit level gives
0.5 A at 3.0 V (positive) or 1.5 V (negative) on the pad, and the delivered
current is printed beside the peaks.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| vpad_pos_peak_v | 2.719 | 2.823 | 2.672 | 2.615 | 2.755 | 3.6 |
| vpad_neg_peak_v | 1.230 | 1.268 | 1.168 | 1.168 | 1.268 | 3.6 |
| vgate_max_v | 0.013 | 0.011 | 0.068 | 0.017 | 0.007 | 0.3 |
| iclamp_ua | 0.0010 | 0.00004 | 0.017 | 0.041 | 0.00006 | 1.0 |
| vdd_peak_v | 1.542 | 1.639 | 1.479 | 1.429 | 1.596 | |
| diode_drop_v | 1.201 | 1.314 | 1.092 | 1.092 | 1.314 | |
| rail_drop_v | 0.202 | 0.201 | 0.203 | 0.203 | 0.202 | |
| clamp_drop_v | 1.310 | 1.301 | 1.373 | 1.316 | 1.233 | |
| ipad_pos_a | 0.506 | 0.504 | 0.507 | 0.508 | 0.505 | |
| vdd_at_peak_v | 0.611 | 0.834 | 0.592 | 0.470 | 0.801 | |

The diode drop includes the 0.14 V of the series-resistance estimate.
