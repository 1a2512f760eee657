# Protection sizing

The pad has 28 p+/n-well stripes to VDD (Dp) and 21 n+/p-well stripes from
VSS (Dn). A positive pulse flows through Dp into VDD, through the rail clamp
and out on VSS. A negative pulse flows from VSS through Dn. The clamp is a
4500 um nfet_01v8 whose gate is driven by an RC detector with a low-Vt edge
sensor, a hold timer and a chain of inverters, and a 25.8 pF MIM bank on VDD
holds the unpowered rail while the chain turns the clamp on. Figures are from
the schematic unless a line says extracted.

## Pad diodes

The kit's plain diode models drop 1.0 to 1.1 V at 0.5 A whatever their size,
so the pulse bench cannot size the stripes by their junction. What sizes them
is the series resistance of the drawn diode group, its contacts, its well and
its wiring, which capacitance-only extraction does not see. The kit's ESD
diode subcircuits add a fixed 1.11 ohm whatever their area, so that figure has
no basis for a drawn group.

The level above the core (umbgate_analog) therefore holds the series
resistance as estimates, Rdp and Rdn for the diode groups and Rbus_vdd and
Rbus_vss for the clamp's rails. Each estimate is at or above the core's RC
extraction at the kit's high-resistance corner (Magic's ngspice(hrhc) style:
840 ohm a p+ licon, 280 on n+, 23 an mcon, 15 a via, 8 a via2 or via3,
0.891 a via4, 17 ohm a square of li, 1350 of n-well and 4400 of p-well), and
it is used at every corner. `python3 -m umbgate.rc_paths` extracts the drawn
core that way and reads the effective resistance from each port to its diode
group with the group's terminals tied together. On the well side it counts
the larger of Magic's own links from each diode to its ties and the layout
script's gap formula (well sheet times the 0.27 um gap over the facing
length), both at the high corner. tests/test_protection_estimates.py runs it
in CI and fails if an estimate falls below its figure
(doc/failures/protection_estimates_rc.md).

High-corner figures of the drawn core from that script, in ohm, before and
after the ladders were redrawn:

| Path | 14 Dp, 10 Dn stripes | 28 Dp, 21 Dn stripes |
|---|---|---|
| PAD_P to Dp anodes | 1.380 | 0.889 |
| VDD_ESD to Dp cathodes | 2.112 | 1.097 |
| PAD_N to Dn cathodes | 0.854 | 0.591 |
| VSS to Dn anodes | 7.702 | 3.742 |
| VDD to the clamp drains | 0.171 | 0.130 |
| VSS to the clamp sources | 0.118 | 0.090 |
| Level estimates Rdp, Rdn | 3.5, 8.6 | 2.0, 4.35 |
| Level estimates Rbus_vdd, Rbus_vss | 0.2, 0.2 | 0.15, 0.1 |

The floors the script derives for the present layout are Rdp 1.987, Rdn
4.333, Rbus_vdd 0.130 and Rbus_vss 0.090 ohm. With the earlier 14 and 10
stripes and their honest estimates the tlp bench read +4.09 V and -5.11 V at
tt on the capacitance-only extraction, against the 3.6 V rows. The ladders
were then redrawn: two-cut via stacks every 2 um on each tie stripe, five
met4 and met5 tie fingers into the tie spine, 0.23 um pad straps, and twice
the stripes (doc/layout.md). Each tie stays one licon column wide. Magic
links a diode to its two ties through the well over their centre spacing,
so a tie wide enough for two licon columns costs more in the well than its
second column saves.

Each stripe costs pad capacitance, about 5.5 fF a Dp stripe (reverse biased
by the supply) and 8.2 fF a Dn stripe (at 0 V), plus its wiring. The
extracted pad capacitance at ss_hot went from 404 fF to 708 fF
(noise bench, CI run of b343b8d). The project's own 250 fF budget stays missed
and listed in signoff/pending; NF, S21 and S11 hold, and the receive path is
retuned around it in the LNA's second pass.

At 0.5 A, Dp's 1134 um of perimeter carries 0.44 mA per um and Dn's 851 um
0.59 mA per um. The kit publishes no pulse rating for its diodes. We design
to at most 10 mA per um of junction perimeter. That is a quarter of the
lowest TLP failure current per width (40 mA/um) in Table 3 of "GGSCRs: GGNMOS
Triggered Silicon Controlled Rectifiers for ESD Protection in Deep Sub-Micron
CMOS Processes" (EOS/ESD Symposium 2001, section II.g). That table is for
SCRs, which conduct through forward-biased junctions as the diodes do, but it
is not a diode measurement, so the derating is wide.

## Rail clamp

The clamp is 30 instances of 30 fingers of 5 um (4500 um) at L = 0.15 um,
drawn as two groups of three rows of 150 fingers. The first cut used
L = 0.18 um and 2520 um, and the first drawn core 3000 um. The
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

Minimum length and 3000 um took the clamp drop at 0.5 A at ss_hot from
1.37 V to 1.23 V. Once the diode estimates were honest (H7 in
doc/design_review.rst), the clamp went to 4500 um, 1.5 times the width, which
takes about 0.1 V more off the drop: the tlp bench prints clamp_drop_v
1.11 V at ss_hot (extracted, CI run of b343b8d). The whole core then
leaks 0.545 uA at ff_hot with IREF at 0 (extracted, same run), against the
1 uA limit. Note that the off current depends on ngbehavior.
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

The RC node drives one device, a low-Vt PMOS (pfet_01v8_lvt, 8/0.5 um) from
VDD, against 60 kohm of narrow res_high_po (three 0.35 um segments) to VSS.
It conducts once VDD runs about 0.4 V ahead of the RC node, whatever the
supply: on an unpowered rail from the first half volt of the pulse edge, and
with the supply up as soon as the pulse lifts VDD 0.4 V over the level the RC
node holds. A 10 us ramp leads the node by only the time constant times the
slope, 0.11 V at most, so the sensor stays off on the ramp. A resistor, not a
transistor, holds its output n1 low, so n1 stays low at any supply on the
ramp. A buffer of two inverters (the first with a low-Vt 1/0.35 um pull-up,
so its output stays high on a ramp below 0.6 V) gives f, which drives a
40 um NMOS that empties the hold plate and a 24 um NMOS that pulls the last
inverter's input n4 down directly.

The hold timer is a copy of the RC network: the same 13 segments from VDD
and the same 40 by 40 um MIM to VSS. While the sensor sees a pulse, the 40 um
NMOS empties the plate. Once the sensor lets go, the timer refills through
its resistor alone, and the next inverter (PMOS 2/0.25 um against NMOS
8/0.15 um, trip near 0.37 of VDD) releases the clamp about 0.46 timer
constants later. With the supply up the plate starts full, so the 24 um
pull-down on n4 turns the clamp on at once, and the timer takes over as the
plate empties. The 40 um discharge was 16 um in the first try of this
detector: at ff_hot the sensor let go before a full plate was empty, the hold
node stopped at 0.46 V against a 0.47 V trip, and the pad reached 4.51 V
(doc/failures/powered_pulse_lvt_detector.md).

On a slow supply ramp the timer node follows VDD through its resistor just as
the RC node does, so the ramp bench reads gate peaks of tens of millivolts.
No transistor sits in the refill path, because a PMOS there is barely on below
0.6 V of supply and left the timer empty during the ramp
(doc/failures/hold_timer_ramp.md). The trigger has no latch. The timer always
refills, so the clamp is released once the supply settles, whatever state the
chain powers up in; a latch would have needed a power-up check of its own.

The last two inverters are the first cut's second and third. The output PMOS
is 200/0.25 um. At L = 0.15 um the same device leaked 5.6 uA at ff_hot, so
every standard-Vt PMOS that is off when powered has L = 0.25 um or more. The
low-Vt sensor has L 0.5 um, which keeps its off current near 0.13 uA at
ff_hot. Five of the 0.69 um segments (48.2 kohm) from the clamp gate to VSS
hold the clamp off with no supply.

### Pulse with the supply up

The first trigger tripped at 0.37 of VDD with its RC node starting at VDD,
so with the supply up the clamp would fire only once VDD passed about 4.9 V.
With VDD at 1.8 V through 10 ohm, +0.5 A took the pad to 7.55 V at tt
(H8 in doc/design_review.rst). Three detectors were tried, each with its note
and figures: a standard-Vt PMOS sensor that fired with VDD at 2.8 V (pad
5.11 V at tt), a capacitively coupled NMOS edge sensor that fired at 2.6 to
2.8 V (4.28 V), and the present low-Vt sensor, which fires with VDD at 2.4 to
2.7 V. The powered bench (benches/tlp_powered.sp: the tlp bench's line and
levels, VDD at the corner supply through 10 ohm, the die in normal mode)
reads the figures below on the extracted core in the CI run of b343b8d.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Supply (V) | 1.80 | 1.62 | 1.62 | 1.98 | 1.98 | |
| vpad_pos_peak_v | 3.872 | 4.064 | 3.599 | 3.654 | 4.149 | 3.6, own row |
| vdd_peak_v | 2.652 | 2.649 | 2.516 | 2.625 | 2.779 | |
| vgate_max_v | 1.140 | 1.176 | 1.183 | 1.107 | 1.046 | |
| ipad_pos_a | 0.512 | 0.508 | 0.513 | 0.515 | 0.511 | 0.5, own row |
| vpad_neg_peak_v | 3.201 | 3.257 | 3.125 | 3.124 | 3.257 | 3.6, own row |
| ipad_neg_a | 0.512 | 0.511 | 0.514 | 0.514 | 0.511 | 0.5, own row |

The negative pulse needs no trigger and meets its row. The positive one
misses at four corners and meets at ss_hot: VDD peaks 0.65 to 1.03 V above
its supply before the clamp holds it, because the sensor waits for its 0.4 V
lead, and the buffer, the n4 pull-down and Xp5 follow. The row stays in
signoff/pending with its figures. A faster path to the clamp gate that skips
the 1.3 pF start-up plate on n4 is the lever left; a wider sensor PMOS takes
about 0.1 V off for another 0.13 uA at ff_hot.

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
the five corners). The figures below are from the layout of revision
b343b8d, on the extracted core with the level's high-corner estimates: the
target's command at -j 3 for tt, ss_cold and ss_hot (59 to 68 minutes a
corner, three at once), and `signoff sim runs/long_pulse.toml tlp_long
--corner ff_hot,ff_cold -j 2 --out build/long_pulse_ff` for the other two
(about 70 minutes each). The first run was ended once its three corners had
printed, so that the fast corners did not run twice.

| Corner | clamp_on_ns | Released within the pulse | pad_held_ns | Pad peak in the first 240 ns |
|---|---|---|---|---|
| tt | 1008.1 | no | 658.7 | 3.196 V |
| ss_cold | 1007.9 | no | 764.2 | 3.392 V |
| ss_hot | 1008.2 | no | 838.0 | 3.120 V |
| ff_hot | 1008.3 | no | 1010 (never over 3.6 V) | 3.024 V |
| ff_cold | 1007.9 | for a moment, near the end | 522.9 | 3.303 V |

With the low-Vt sensor and the 40 um plate discharge the clamp now stays on
for the whole 1 us pulse at every corner, where the first trigger let go after
446.8 ns at ff_hot. clamp_on_ns is therefore a lower bound. pad_held_ns is
the time until the pad passes 3.6 V, counted from the clamp turning on; the
gate sags as the timer plate refills, and the pad passes 3.6 V after 522.9 ns
at ff_cold, more than twice the tlp pulse, while the clamp is still on.

## Supply decap

Eight 40 by 40 um MIM plates give 25.8 pF nominal, 22.8 pF at low cap and
28.8 pF at high cap, from the kit's MIM area and edge parameters. MIM was
chosen over MOS so that the pulse puts no stress on thin oxide.

## Results

From the whole sign-off run in a fresh clone of revision b343b8d (`.ci/run`),
on the core extracted with capacitance only and the level's estimates Rdp
2.0, Rdn 4.35, Rbus_vdd 0.15 and Rbus_vss 0.1 ohm.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| vpad_pos_peak_v | 3.196 | 3.392 | 3.120 | 3.024 | 3.303 | 3.6 |
| vpad_neg_peak_v | 3.201 | 3.258 | 3.124 | 3.124 | 3.257 | 3.6 |
| ipad_pos_a | 0.512 | 0.509 | 0.514 | 0.516 | 0.511 | 0.5, own row |
| ipad_neg_a | 0.512 | 0.511 | 0.514 | 0.514 | 0.511 | 0.5, own row |
| diode_drop_v | 1.994 | 2.123 | 1.870 | 1.874 | 2.128 | |
| rail_drop_v | 0.128 | 0.127 | 0.128 | 0.129 | 0.128 | |
| clamp_drop_v | 1.058 | 1.110 | 1.111 | 1.012 | 0.978 | |
| vdd_peak_v | 1.562 | 1.701 | 1.536 | 1.383 | 1.572 | |
| vgate_max_v (ramp) | 0.019 | 0.017 | 0.067 | 0.023 | 0.012 | 0.3 |
| trigger_tau_us | 0.433 | 0.527 | 0.558 | 0.345 | 0.326 | |
| iclamp_ua | 0.0076 | 0.0018 | 0.048 | 0.545 | 0.0023 | 1.0 |

The diode drop includes the drop across Rdp. Both pulse rows are met at a
true 0.5 A with 0.21 V of margin at the worst corner (ss_cold, positive).
They miss the 3.3 V aim on this sign-off at ss_cold and ff_cold, by at most
0.09 V, with estimates held at the high corner. The powered rows are in
"Pulse with the supply up" above.

### On the RC extraction

`make rc-check` reruns the tlp bench on the core extracted with resistance
(Magic, nominal figures), with the level's four estimates taken out
(umbgate/rc_bench.py), so the wiring is the drawn one.

| Figure | tt | ss_hot | ss_cold | Limit |
|---|---|---|---|---|
| vpad_pos_peak_v | 2.795 | 2.719 | 2.988 | 3.6 |
| vpad_neg_peak_v | 2.823 | 2.745 | 2.880 | 3.6 |
| ipad_pos_a | 0.520 | 0.522 | 0.517 | 0.5, own row |
| ipad_neg_a | 0.520 | 0.521 | 0.518 | 0.5, own row |
| diode_drop_v | 1.677 | 1.552 | 1.808 | |
| clamp_drop_v | 1.100 | 1.153 | 1.151 | |
| vdd_peak_v | 1.596 | 1.571 | 1.722 | |

Both pulse rows are met on the drawn wiring at a true 0.5 A, under the 3.3 V
aim at the three corners, and 0.31 to 0.40 V below the capacitance-only
figures above, whose estimates stand at the kit's high-resistance corner.
The rail drop reads 1 mV here because the rail estimates are taken out and
the drawn rails sit inside the diode and clamp drops. Run: `make rc-check`
on the layout of revision b343b8d (doc/layout.md, "RC check").
