# Protection sizing

The pad has 14 p+/n-well stripes to VDD (Dp) and 10 n+/p-well stripes from
VSS (Dn). A positive pulse flows through Dp into VDD, through the rail clamp
and out on VSS. A negative pulse flows from VSS through Dn. The clamp is a
3000 um nfet_01v8 whose gate is driven by an RC detector, a hold timer and a
chain of inverters, and a 25.8 pF MIM bank on VDD holds the unpowered rail
while the chain turns the clamp on. Figures are from the schematic unless a
line says extracted.

## Pad diodes

The kit's plain diode models drop 1.0 to 1.1 V at 0.5 A whatever their size,
so the pulse bench cannot size the stripes by their junction. What sizes them
is the series resistance of the drawn diode, which extraction (capacitance
only) does not see. The kit's ESD diode subcircuits add a fixed 1.11 ohm
whatever their area, so that figure has no basis for a drawn group. We take
the resistance from the geometry instead, with the kit's Magic extraction
figures: 585 ohm a licon on p+, 185 ohm on n+, n-well 950 ohm/sq and p-well
4400 ohm/sq.

Each stripe is 20 um by 0.25 um (area 5 um2, perimeter 40.5 um) with one row
of 58 licons, between two tie stripes 0.27 um away (the least diffusion to
tap spacing). One stripe, both sides facing a tie:

| Term | Dp stripe | Dn stripe |
|---|---|---|
| Contacts on the diode | 585 / 58 = 10.1 ohm | 185 / 58 = 3.2 ohm |
| Well gap, 0.27 um over 40 um facing | 950 x 0.27 / 40 = 6.4 ohm | 4400 x 0.27 / 40 = 29.7 ohm |
| Contacts on the ties | 185 / 58 = 3.2 ohm | 585 / 58 = 10.1 ohm |
| A stripe | 19.7 ohm | 43.0 ohm |

The layout script prints each group's resistance from its own drawn
geometry, wiring to the port included (doc/layout.md). The level above holds
Rdp = 1.5 ohm and Rdn = 4.3 ohm, at or above those figures.

Each stripe costs pad capacitance, so the count is a trade between the pulse
rows and the pad budget. About 5.5 fF a Dp stripe (reverse biased by the
supply) and 8.2 fF a Dn stripe (at 0 V) on the schematic:

| Stripes (Dp, Dn) | Rdp, Rdn | Worst positive peak | Worst negative peak | Pad capacitance at ss_hot |
|---|---|---|---|---|
| 16, 12 | 1.3, 3.6 ohm | not run | not run | 245 fF |
| 14, 10 | 1.5, 4.3 ohm | 3.28 V (ss_cold) | 3.11 V (ss_cold) | 215 fF |

These are from `signoff sim signoff/umbgate.toml tlp noise --corner CORNER`
on the schematic. We kept 14 and 10, because 245 fF left no room for the
wiring that extraction adds. The extracted figures are in the README.

At 0.5 A, Dp's 567 um of perimeter carries 0.9 mA per um. The kit publishes
no pulse rating for its diodes. We design to at most 10 mA per um of junction
perimeter. That is a quarter of the lowest TLP failure current per width
(40 mA/um) in Table 3 of "GGSCRs: GGNMOS Triggered Silicon Controlled
Rectifiers for ESD Protection in Deep Sub-Micron CMOS Processes" (EOS/ESD
Symposium 2001, section II.g). That table is for SCRs, which conduct through
forward-biased junctions as the diodes do, but it is not a diode measurement,
so the derating is wide.

## Rail clamp

The clamp is 25 instances of 24 fingers of 5 um (3000 um, the top of the
plan's range) at L = 0.15 um. The first cut used L = 0.18 um and 2520 um. The
table below, for 2500 um of one finger pattern at Vgs = 0 and Vds = 1.98 V at
ff_hot and at Vgs = Vds = 1.5 V at ss_hot, comes from a one-off operating
point sweep (`ngspice -b` on a scratch deck with the kit's ff and ss sections
at 85 C, ngbehavior=hsa as signoff sets it).

| L (um) | Off current at ff_hot | On current at ss_hot, 1.5 V |
|---|---|---|
| 0.15 | 0.236 uA | 0.718 A |
| 0.18 | 0.058 uA | 0.592 A |
| 0.20 | 0.052 uA | 0.596 A |
| 0.25 | 0.019 uA | 0.486 A |
| 0.30 | 0.015 uA | 0.442 A |

Minimum length and the wider clamp took the clamp drop at 0.5 A at ss_hot
from 1.37 V to 1.23 V, which pays for part of the diodes' contact resistance.
The whole core then leaks 0.26 uA at ff_hot with IREF at 0 (schematic),
against the 1 uA limit. Note that the off current depends on ngbehavior.
Without hsa the same devices read about 0.01 uA, so leakage must be judged
through signoff.

## Trigger

The trigger is an RC detector, a hold timer that sets how long the clamp stays
on, and an inverter chain that drives the clamp gate. Every res_high_po in it
is a chain of straight segments of 0.69 by 19.8 um joined in metal, and the
schematic lists one instance a segment, as the layout draws them.

The detector is 13 segments from VDD to the RC node and a 40 by 40 um MIM
(3.2 pF) to VSS. Each segment carries its own end resistance in the kit's
model, a 409 ohm head and 0.25 um of extra body, about 0.52 kohm in all. The
first cut's single 271 um resistor cut into 13 equal pieces would therefore read
131.6 kohm, 5% high. At 19.8 um the chain reads 125.4 kohm, the same as the
single resistor (figures from the kit's model equations). The ramp bench
derives the time constant from the RC node's lag behind the 0.198 V/us ramp
(`signoff sim signoff/umbgate.toml ramp --corner CORNER`, schematic).

| Corner | Time constant |
|---|---|
| tt | 0.415 us |
| ss_cold | 0.508 us |
| ss_hot | 0.538 us |
| ff_hot | 0.329 us |
| ff_cold | 0.311 us |

The detector's inverter (PMOS 2/0.25 um, NMOS 8/0.15 um) trips below half of
VDD at every corner. The fraction below is from a DC sweep of that inverter
alone (`ngspice -b` on a scratch deck), at supplies of 0.3, 0.4, 0.5, 0.9,
1.62 and 1.98 V.

| Corner | Trip point as a fraction of VDD |
|---|---|
| tt | 0.30 0.33 0.36 0.39 0.38 0.36 |
| ss_cold | 0.48 0.44 0.39 0.38 0.38 0.37 |
| ss_hot | 0.28 0.34 0.37 0.40 0.39 0.36 |
| ff_hot | 0.40 0.41 0.41 0.39 0.37 0.34 |
| ff_cold | 0.47 0.42 0.37 0.37 0.37 0.35 |

The hold timer is a copy of the detector: the same 13 segments from VDD and
the same 40 by 40 um MIM to VSS. The detector's inverter drives only a 4/0.15 um
NMOS, which empties the timer while the RC node is below the trip point. Once
the detector lets go, the timer refills through its resistor alone, and the
next inverter (the same 2/0.25 and 8/0.15 um pair, trip near 0.37 of VDD)
releases the clamp about 0.46 timer constants later. The on-time is the
detector's own release plus that delay, so it is set apart from the detector's
time constant, which the ramp row holds near 0.42 us. Because the timer uses
the same devices as the detector, the two track over the corners and after
drawing.

On a slow supply ramp the timer node follows VDD through its resistor just as
the RC node does, so the ramp bench reads the same gate peaks as the first cut.
No transistor sits in the refill path, because a PMOS there is barely on below
0.6 V of supply and left the timer empty during the ramp
(doc/failures/hold_timer_ramp.md). The trigger has no feedback path. The
timer always refills, so the clamp is released once the supply settles,
whatever state the chain powers up in.

The last two inverters are the first cut's second and third. The output PMOS
is 200/0.25 um. At L = 0.15 um the same device leaked 5.6 uA at ff_hot, so
every PMOS that is off when powered has L = 0.25 um or more. The trigger alone
draws 0.0005 uA at ff_hot and 1.98 V (`ngspice -b` on a scratch deck of
rail_trigger, settled transient, ngbehavior=hsa). Five of the same segments
(48.2 kohm) from the clamp gate to VSS hold the clamp off with no supply.

The trigger was not designed for a pulse with the supply up. In a scratch run
at tt with VDD held at 1.8 V through 1 kohm, the RC node stayed at 1.8 V and
the 4:1 detector inverter held its output low while VDD ran far above the pad
limit, so the clamp did not turn on. The first cut's trigger behaves the same.

### Start-up on the pulse edge

In the first cut the unpowered VDD rose about 1.6 V/ns on the pulse edge
(50 mA into 25 pF), and the second inverter's output followed VDD before the
first inverter's output did. The clamp gate fell back while VDD ran to 1.9 V,
and the pad peaked at 3.1 V at tt, 0.4 V above its steady level. Two MIM
plates fix the start-up state. They now sit after the timer: 0.14 pF from the
timer's inverter output to VDD and 1.3 pF from the next output to VSS. The
timer's plate starts empty on an unpowered rail and fills only through
125 kohm, so it holds the chain in its on state while the detector's inverter
comes up, and that inverter's output needs no plate.

## Clamp on-time

The long-pulse bench (benches/tlp_long.sp) holds +0.5 A for 1 us from the tlp
bench's 50 ohm line and prints how long the clamp gate stays above VDD/2
(`make long-pulse`, which runs `signoff sim runs/long_pulse.toml tlp_long` at
the five corners). The figures below are from that run on the extracted core,
with the bench's `abstol=1e-7` (failures/tlp_timestep.md). The whole run took
8.5 minutes on five cores.

| Corner | clamp_on_ns | pad_held_ns | Pad peak in the first 240 ns |
|---|---|---|---|
| tt | 622.5 | 572.9 | 3.110 V |
| ss_cold | 834.9 | 833.8 | 3.285 V |
| ss_hot | 770.0 | 678.1 | 3.058 V |
| ff_hot | 446.8 | 432.8 | 2.949 V |
| ff_cold | 533.3 | 532.9 | 3.142 V |

The clamp stays on at least 446.8 ns (ff_hot), so at every corner it holds
well past twice the tlp pulse. pad_held_ns is the time until the pad passes
3.6 V, which VDD reaches soon after the gate starts to sag. On the schematic,
before the layout key was added and without the tolerance, the three corners
that finished read 712.8 ns (ss_hot), 414.5 ns (ff_hot) and 484.3 ns
(ff_cold).

## Supply decap

Eight 40 by 40 um MIM plates give 25.8 pF nominal, 22.8 pF at low cap and
28.8 pF at high cap, from the kit's MIM area and edge parameters. MIM was
chosen over MOS so that the pulse puts no stress on thin oxide.

## Results

From the whole sign-off run in a fresh clone of revision 8d71d7b, on the
extracted core with the tlp bench's `abstol=1e-7` (failures/tlp_timestep.md).

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| vpad_pos_peak_v | 3.110 | 3.285 | 3.058 | 2.948 | 3.143 | 3.6 |
| vpad_neg_peak_v | 3.055 | 3.106 | 2.982 | 2.982 | 3.106 | 3.6 |
| diode_drop_v | 1.740 | 1.866 | 1.619 | 1.622 | 1.871 | |
| rail_drop_v | 0.199 | 0.198 | 0.200 | 0.200 | 0.199 | |
| clamp_drop_v | 1.163 | 1.209 | 1.233 | 1.120 | 1.046 | |
| vdd_peak_v (rough) | 1.541 | 1.635 | 1.517 | 1.388 | 1.530 | |
| vgate_max_v | 0.017 | 0.013 | 0.074 | 0.017 | 0.009 | 0.3 |
| trigger_tau_us | 0.434 | 0.529 | 0.560 | 0.346 | 0.327 | |
| iclamp_ua | 0.0048 | 0.0012 | 0.031 | 0.280 | 0.0016 | 1.0 |

The pulse peaks are within 3 mV of the schematic's (3.282 V and 3.106 V at
ss_cold), since the extracted wiring capacitance does not carry the pulse
current and the rail resistances are the estimates in umbgate_analog.
The diode drop includes the drop across Rdp.
