# Protection sizing

The pad has 28 p+/n-well stripes to VDD (Dp) and 21 n+/p-well stripes from
VSS (Dn). A positive pulse flows through Dp into VDD, through the rail clamp
and out on VSS. A negative pulse flows from VSS through Dn. The clamp is a
4500 um nfet_01v8 whose gate is driven by an RC detector with a low-Vt edge
sensor, a hold timer and a chain of inverters, and a 25.8 pF MIM bank on VDD
holds the unpowered rail while the chain turns the clamp on. The timer alone
sets how long the clamp stays on, and the RC node is tied to VDD across the
release, so a release is final. Figures are from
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
It starts to conduct once VDD runs about 0.4 V ahead of the RC node,
whatever the supply, and the buffer after it switches at a lead of about
0.55 V at tt (a brown-out that led the node by 0.56 V lifted n1 to 0.79 V
and left f low). It fires on an unpowered rail from the first volt of the
pulse edge, and with the supply up once the pulse lifts VDD that far over the
level the RC node holds. A 10 us ramp leads the node by only the time constant times the
slope, 0.11 V at most, so the sensor stays off on the ramp. A resistor, not a
transistor, holds its output n1 low, so n1 stays low at any supply on the
ramp. A buffer of two inverters (the first with a low-Vt 1/0.35 um pull-up,
so its output stays high on a ramp below 0.6 V) gives f, which drives a
40 um NMOS that empties the hold plate and a 24 um NMOS that pulls the last
inverter's input n4 down directly.

The hold timer is 15 of the same segments from VDD (about 145 kohm) and the
same 40 by 40 um MIM to VSS. On an unpowered rail the plate starts empty.
With the supply up it starts full, the 24 um pull-down on n4 turns the clamp
on at once, and the 40 um NMOS empties the plate while the sensor sees the
pulse. The timer refills through its resistor alone, and the next inverter
(PMOS 2/0.25 um against NMOS 8/0.15 um, trip near 0.37 of VDD at full
supply) releases the clamp once the node has passed its trip. The 40 um discharge was 16 um in the first try of this
detector: at ff_hot the sensor let go before a full plate was empty, the hold
node stopped at 0.46 V against a 0.47 V trip, and the pad reached 4.51 V
(doc/failures/powered_pulse_lvt_detector.md).

### Release

The clamp's own release is a step of VDD. With the supply behind 10 ohm the
clamp holds VDD near 0.8 V while it is on, and the RC node follows it down.
When the clamp lets go VDD returns to its supply within nanoseconds, far
ahead of the node, and in the second pass this fired the detector again and
emptied the timer, so a 1 us power-up or a powered pulse left the clamp on
for good (H13, U1, doc/failures/trigger_release_refire.md). Xp9, an 8/0.35 um
low-Vt PMOS from VDD to the RC node, is gated by n4d, which follows n4
through five segments (48 kohm) and a 1 pF MIM, about 50 ns behind. The RC
node is therefore tied to VDD from 50 ns after the clamp turns on until
50 ns after it lets go. It rides the step of the release, and the detector
starts from the new level. A supply still rising after a release can fire it
again, but each firing starts from a higher VDD, so the cycle ends once the
supply has settled.

The detector therefore only starts the timer. On an unpowered pulse n4d
starts at VSS, the RC node is tied to VDD from the first half volt, and the
timer alone sets the on-time, hence its 15 segments. With VDD held near
0.8 V the standard-Vt PMOS of the chain is barely on, so Xp4, which lets n4
rise at the end of the timer, is low-Vt (4/0.35 um).

### Supply ramps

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

Below about 0.8 V of supply the chain is in weak inversion, and the start-up
plates of the next section held n3 high and n4 low there, so a 5 us ramp
lifted the gate to 0.42 V at ss_hot with VDD at 0.6 to 0.8 V (H14). Five
segments (48 kohm) from VDD to n4 now lift n4 with the supply, about 60 ns
behind it with Xc4, which keeps the 200 um Xp5 off on a ramp of microseconds
and leaves n4 low for the first tens of nanoseconds of a pulse edge. The ramp
bench now reads 0.010 to 0.013 V on the schematic at the five corners.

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
reads the figures below on the extracted core of the redrawn layout
(24e0726, `signoff sim signoff/umbgate.toml powerup tlp_powered --corner
tt,ss_cold,ss_hot,ff_hot,ff_cold -j 1`, run before the clean-clone CI runs,
while mode_pins still drove LNA_OFF through a PWL source).

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Supply (V) | 1.80 | 1.62 | 1.62 | 1.98 | 1.98 | |
| vpad_pos_peak_v | 3.875 | 4.063 | 3.593 | 3.690 | 4.171 | 3.6, own row |
| vdd_peak_v | 2.657 | 2.652 | 2.512 | 2.654 | 2.809 | |
| vgate_max_v | 1.140 | 1.176 | 1.183 | 1.107 | 1.045 | |
| ipad_pos_a | 0.512 | 0.508 | 0.513 | 0.515 | 0.511 | 0.5, own row |
| vpad_neg_peak_v | 3.202 | 3.257 | 3.125 | 3.125 | 3.257 | 3.6, own row |
| ipad_neg_a | 0.512 | 0.511 | 0.514 | 0.514 | 0.511 | 0.5, own row |
| vdd_min_pos_pct, 2.13 to 3.13 us | 98.22 | 95.79 | 98.03 | 98.37 | 98.38 | 95, own row |
| vdd_min_neg_pct, 2.13 to 3.13 us | 98.22 | 96.71 | 98.03 | 98.37 | 98.38 | 95, own row |
| vgate_late_pos_v (mV) | 0.32 | 0.68 | 0.32 | 0.32 | 0.32 | 300, own row |

The clean-clone CI run of e92777f, with LNA_OFF held by a DC source in
mode_pins, read vpad_pos_peak_v 3.886, 4.087, 3.612, 3.667 and 4.168 V in the
order of the table, so the own row is met at no corner (3.612 V at ss_hot);
its release rows read the figures above (95.794 % and 96.712 % at ss_cold).

| Power-up bench, 1 us through 10 ohm | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| vdd_min_pct, 5 to 10 us | 99.87 | 99.86 | 99.86 | 99.88 | 99.88 | 95, own row |
| vgate_late_v (nV) | 1.8 | 1.7 | 2.9 | 4.9 | 1.3 | 0.3 V, own row |
| gate_crossings | 2 | 2 | 4 | 2 | 2 | |
| isupply_end_ma | 0.229 | 0.223 | 0.225 | 0.234 | 0.233 | |
| lead_peak_v | 0.418 | 0.556 | 0.402 | 0.342 | 0.435 | |

On the layout of a69ab75, with the second-pass trigger, the same decks at tt
read 37.1 % and 0.855 V for the power-up and 47.3 % for the positive
release.

The negative pulse needs no trigger and meets its row. The positive one
misses at four corners and meets at ss_hot: VDD peaks 0.65 to 1.03 V above
its supply before the clamp holds it. A fourth attempt sped up the chain
(Xn6 and Xp8 doubled, the sensor doubled, a smaller Xc4) and doubled the
decap. None lowered the ff_cold peak, and more decap raised it, because the
detector then reaches its lead later and at a larger pulse current
(doc/failures/powered_pulse_faster_chain.md). The bound is the detector's
lead of about 0.55 V: at ff_cold VDD must pass about 2.5 V before the clamp
is asked to turn on, and the diodes and Rdp add 1.2 to 1.4 V. A lead below
0.3 V would leave no margin on the ramps. The row stays in signoff/pending
with its figures.

Both powered runs go on to 3 us after the pulse, and the release rows (VDD
at least 95 % of the corner supply and the clamp gate below 0.3 V over the
last microsecond) are in "Supply events" below.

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
the five corners). The timer alone now sets the on-time, so the clamp lets go
within the 1 us pulse at every corner. The figures below are from the
schematic (`signoff sim runs/long_pulse.toml tlp_long --corner
tt,ss_cold,ss_hot,ff_hot,ff_cold --schematic`); the extracted core was not
rerun on this bench, which takes about 70 minutes a corner.

| Corner | clamp_on_ns | pad_held_ns | Pad peak in the first 240 ns |
|---|---|---|---|
| tt | 441.6 | 381.7 | 3.196 V |
| ss_cold | 597.3 | 544.9 | 3.390 V |
| ss_hot | 556.6 | 493.7 | 3.117 V |
| ff_hot | 321.7 | 303.6 | 3.026 V |
| ff_cold | 353.0 | 336.8 | 3.304 V |

The clamp_on_time row (at least 240 ns, twice the tlp pulse) is met with
82 ns to spare at ff_hot. The second pass held the clamp on for the whole
1 us, because the detector kept the timer empty while VDD led its node. That
same hold is what kept the clamp on after a supply step. A pulse longer than
about 300 ns now outlasts the on-time, and the pad passes 3.6 V within about
60 ns of the release (pad_held_ns, the time until the pad passes 3.6 V counted
from the clamp turning on). The bench stops at 6 V on the pad, so whether the
detector fires again later in such a pulse was not run.

## Supply events

A supply that rises faster than about 2 us fires the clamp, so every such
event must end with the clamp released and the supply back. The release rows
hold VDD at or above 95 % of the corner supply and the clamp gate below
0.3 V continuously over the end of a stated window, with a maximum time step
of 1 ns or less, since a coarser step hides a refiring. Each bench also
prints the number of times the gate crosses 0.3 V, the supply current at the
end and the detector's peak lead (VDD minus the RC node). A firing and its
release make two crossings.

CI carries the power-up bench (benches/powerup.sp: the core alone with its
decap, VDD from 0 to the corner supply in 1 us through 10 ohm, rows from
5 to 10 us) and the powered pulse's release (benches/tlp_powered.sp, rows
from 2.13 to 3.13 us). Their figures are in "Results" below.

`make supply-events` runs the rest on the extracted core at the five
corners, with the level's estimates (`signoff sim runs/supply_events.toml
powerup_strong brownout tlp_powered_long ramp_shapes --corner
tt,ss_cold,ss_hot,ff_hot,ff_cold -j 5` and the power-up with its step halved
at tt). The figures below are from that target on the layout of this
revision, run beside other jobs in about 41 minutes; ramp_shapes was rerun
alone after a fix to its supply source (`signoff sim runs/supply_events.toml
ramp_shapes --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 3`), because the
first deck's behavioural source stepped VDD to 1 V within 13 ns.

| Power-up, 1 us through 0.5 ohm, rows from 5 to 15 us | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Least VDD (%) | 99.99 | 99.99 | 99.99 | 99.99 | 99.99 | at least 95 |
| Highest gate (nV) | 1.8 | 1.7 | 2.9 | 5.0 | 1.3 | below 0.3 V |
| Gate crossings | 2 | 2 | 2 | 2 | 2 | |
| Peak supply current (A) | 0.43 | 0.60 | 0.48 | 0.26 | 0.25 | |
| Peak lead (V) | 0.418 | 0.556 | 0.402 | 0.346 | 0.435 | |

| Brown-out to 0.3 V, 1 us edges, rows from 13 to 18 us | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Peak lead, 10 ohm (V) | 0.567 | 0.588 | 0.552 | 0.391 | 0.519 | |
| Gate crossings, 10 ohm | 4 | 0 | 2 | 0 | 0 | |
| Least VDD, 10 ohm (%) | 99.87 | 99.86 | 99.86 | 99.88 | 99.88 | at least 95 |
| Highest gate, 10 ohm (uV) | 0.27 | 0.002 | 0.062 | 0.005 | 0.001 | below 0.3 V |
| Peak lead, 0.5 ohm (V) | 0.570 | 0.589 | 0.555 | 0.393 | 0.520 | |
| Gate crossings, 0.5 ohm | 4 | 0 | 4 | 4 | 0 | |
| Least VDD, 0.5 ohm (%) | 99.99 | 99.99 | 99.99 | 99.99 | 99.99 | at least 95 |
| Highest gate, 0.5 ohm (uV) | 1.7 | 0.002 | 0.27 | 0.91 | 0.001 | below 0.3 V |

| Powered pulse run to 10 us, rows from 5 us | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Least VDD, +0.5 A (%) | 98.22 | 98.04 | 98.03 | 98.37 | 98.38 | at least 95 |
| Highest gate, +0.5 A (mV) | 0.32 | 0.32 | 0.32 | 0.32 | 0.32 | below 0.3 V |
| Gate crossings, +0.5 A | 4 | 2 | 2 | 4 | 2 | |
| Least VDD, -0.5 A (%) | 98.22 | 98.04 | 98.03 | 98.37 | 98.38 | at least 95 |
| Highest gate, -0.5 A (mV) | 0.32 | 0.32 | 0.32 | 0.32 | 0.32 | below 0.3 V |

| Ramps to 1.98 V | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Exponential reaching 99 % at 10 us, gate peak (V) | 0.049 | 0.051 | 0.053 | 0.045 | 0.043 | 0.3, own row |
| Linear in 5 us, gate peak (V) | 0.027 | 0.029 | 0.030 | 0.025 | 0.024 | |

Every row is met. The powered level draws its LNA current through the
10 ohm, so VDD sits at 98 % of the supply before the pulse. After a
positive pulse the clamp fires once or twice, and after a negative one not
at all. In the CI window (2.13 to 3.13 us) VDD reads 95.8 % at ss_cold, the
least of any case: the pulse kicks M1's gate through the DC block (to about
2.8 V on the edge and -0.9 V as it ends), and M1 draws up to 17 mA while its
bias recovers. That is the LNA's recovery, not the clamp's. The same kick
leaves M1's gate at 2.6 to 2.9 V for at least 10 ns after a negative pulse
(tt, schematic), above the thin oxide's supply, which the protection does
not address.

The brown-out fires the clamp at tt and ss_hot, and at ff_hot through
0.5 ohm. At ss_cold and ff_cold, and at ff_hot through 10 ohm, the lead stays
at 0.39 to 0.59 V, below the detector's switching point at those corners, and
the clamp stays off (gate at most 0.072 V), so those cases show only that a
fast return does not hang the trigger.

The power-up bench at tt with a maximum step of 0.5 ns against 1 ns reads
99.8728 % and 1.84 nV both times, with two crossings and the same lead to
0.1 mV.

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

The clean-clone CI run of e92777f, on the trigger's third pass, read the
unpowered pulse figures at tt, ss_cold and ff_hot within 1 mV of these
(3.196, 3.393 and 3.024 V positive). Its ramp row read 0.012 to 0.015 V
(0.015 V at ss_hot) and trigger_tau_us 0.253 to 0.555 us; the other
figures of this table were not compared.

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

The tlp step rerun at tt and ss_cold on the redrawn trigger reads the same
figures to the millivolt (doc/layout.md, "RC check").

Both pulse rows are met on the drawn wiring at a true 0.5 A, under the 3.3 V
aim at the three corners, and 0.31 to 0.40 V below the capacitance-only
figures above, whose estimates stand at the kit's high-resistance corner.
The rail drop reads 1 mV here because the rail estimates are taken out and
the drawn rails sit inside the diode and clamp drops. Run: `make rc-check`
on the layout of revision b343b8d (doc/layout.md, "RC check").
