# Pad core layout

The pad core (umbgate_core) is drawn by one gdstk script, layout/umbgate_core.py.
`make layout` writes build/gds/umbgate_core.gds with the top cell umbgate_core
and prints the series resistances below from the drawn geometry.
`make layout-png` draws doc/umbgate_core_layout.png with the kit's KLayout
module. The script holds a few drawing functions (MOS finger row, diode stripe
ladder, MIM plate, resistor segment, via stack, tap ring) and places and wires
everything explicitly. Layer numbers come from the kit's Magic technology
(cifinput) and KLayout layer properties.

## Floorplan

The core is 262.5 by 131.6 um (34,556 um2, the area figure of the DRC and LVS
run below). The pad lies to the left of it.

- Dp (28 p+ stripes in one n-well) sits above Dn (21 n+ stripes) at the pad
  edge. Only li and a 0.23 um met1 pad strap follow a diode stripe, and the
  strap runs out at both ends into a pad bus (met1 to met4, 1.4 um) that joins
  the pad spine on the left (met1 to met5). A tie stripe carries li, a
  two-cut via stack (two mcons, two via1 and two via2 cuts) every 2.0 um and a
  met3 strap. Five met4 and met5 fingers, 1.6 um wide, cross the ladder from
  the tie straps into the tie spine on the right, over the pad's met1 alone,
  so no metal of the pad runs beside a tie strap or over one.
- The rail clamp sits directly behind the diodes: 900 fingers of 5 um at
  L 0.15 in six rows of 150, in two groups of three with a substrate tie
  between them. Each row carries a VDD bar and a VSS bar on met3, met4 straps
  cross the rows, a met5 plane over the clamp carries VSS, and a met4 and
  met5 bus above it carries VDD.
- The trigger sits behind the clamp: its 46 resistor segments above one row
  of inverter stages, with Xc3 on their right. Its plates Xc4 and Xcl sit in
  the free corner above the diodes, left of the MIM field ("The trigger drawn"
  below).
- A field of ten 40 by 40 um MIM plates covers the top of the core on one met3
  sheet, the bottom plate of all and VSS. The eight supply_decap plates share
  a met4 sheet (VDD). The trigger's two timing plates (Xc, Xch) sit in the
  middle column above the trigger.
- The LNA devices sit in their own p+ guard ring on the right, beyond the
  trigger. The VCAS branch (Mv, Mvc, Mpd, Mpo, Rv), Rb and Cb sit beyond the LNA,
  on the side away from the trigger.
- The core has one VSS. Every p+ ring is joined to the others in met1 along
  the bottom of the core, and the MIM field's met3 reaches down onto the
  clamp's top VSS bar.
- The LNA's ground returns through the field's met3, not through that met1.
  A met4 trunk carries the sources of Md, Mr and the centre dummies up the
  centre column and past the ring, where a via3 array ties it to a met3
  pillar that rises into the field. The ring's top edge joins the pillar and
  a met3 plate on the other side of the IREF wire, which rises into the field
  too. The VCAS branch's ring, Mv's source bar and Cb's bottom plate join a
  met3 column at the right of the branch, which reaches the field through a
  met3 band above the IREF and VCAS wires. Md's and Mr's sources thus return
  to the core's VSS port, where Ls returns (lna_vss_ohm below).

| Port | Metal | Place |
|---|---|---|
| PAD_P, PAD_N | met5 | centre of each pad spine |
| VDD_ESD | met5 | centre of Dp's tie spine |
| VDD | met5 | centre of the clamp's VDD bus |
| VSS | met5 | left edge of the clamp's VSS plane |
| GATE | met3 | centre of the M1 gate bus |
| SOURCE, DRAIN | met5 | M1 source bus and M2 drain bus |
| CASG | met2 | M2 gate bus |
| IREF, VCAS, MRG | met3 | their wires at the LNA ring |
| TEST, BIASSW | met4 | Mrc's drain strap, Rb's top head |

Four inner nets of the core's top level carry labels for the benches.

| Net | Metal | Place |
|---|---|---|
| clamp_gate | met2 | the clamp's gate strap |
| rc | met4 | the wire from the detector chain up to Xc |
| cascode | met5 | the bar joining the two x straps (M1 drain, M2 source) |
| rep_drain | met4 | Mr's drain strap up to Mrc |

## Matching

- Every M1 island is drawn as Md and Mr are: 8 gate fingers of 2 um at
  L 0.25 with a dummy finger at each end. The kit's stress model then gives
  M1, Md and Mr the same sa and sb, which Magic's extraction (no sa, sb) and
  the mismatch run cannot check.
- M1 is 20 such islands in five rows, two on each side of a centre column.
  The centre column holds Md in row 1, Mr in row 3 and dummy islands in rows
  0, 2 and 4, so Md and Mr sit at equal distances from the centre of M1.
- M2 is two rows of two 20-finger islands at L 0.15, with Mdc and Mrc
  (4 fingers each) between them, under the right side of the centre column.
- Every island has its sources at both ends, tied to its end dummies. Every
  finger has the same orientation.
- Every gate finger is contacted at both ends by a poly bar with a licon row.
  The gate strips of the inner island of each half reach the outer island's
  strips on met2 alone, over the tap stripe between them.
- A substrate tap stripe runs down each of the four gaps between the columns.
  The two between the islands of a half stop below the M2 array and carry li
  alone, with no met1 under the bars and gate strips that cross them.
- Each island has a drain bar and a source bar on met3, 0.5 um tall and
  0.5 um apart, each over the met2 of its own columns only and 0.25 um inside
  the diffusion's edge, clear of the gate strips. The bars of the two
  islands of a half are joined across their gap. The columns of the node
  between M1 and M2 (and of rd and rep, so that Md and Mr see the same) and
  M2's drain columns carry met1 only under their own bar, with li along the
  rest.
- In each half of the arrays the x strap (met4) lies on the side towards the
  centre and the SOURCE and DRAIN straps on the outer side, so no two straps
  of different nets run side by side. A met5 bar over the top M1 row joins the
  two x straps. The M1 gate bus (met3) lies below the SOURCE bus (met5), and
  no SOURCE strap crosses it.
- The centre column's VSS trunk (met4, 4.7 um) covers the left gap and the
  left half of the centre islands, whose source bars are 1.25 um tall, so Md
  and Mr each reach it through 21 via3. Their drain straps and TEST run on
  its right.

## Device recognition

Magic recognises the devices from these drawn layers, all matched by LVS.

| Device | Layers |
|---|---|
| nfet_01v8 | diff 65/20 under poly 66/20, nsdm 93/44 |
| pfet_01v8 | diff under poly, psdm 94/20, nwell 64/20 |
| pfet_01v8_lvt | as pfet_01v8, with lvtn 125/44 over the gate |
| diode_pd2nw_05v5 | diff, psdm and areaid.diode 81/23 in nwell |
| diode_pw2nd_05v5 | diff, nsdm and areaid.diode 81/23 outside nwell |
| res_high_po | poly with poly.res 66/13, rpm 86/20, psdm and npc 95/20; a 0.19 by 2.0 um licon in each head ending at the marker |
| cap_mim_m3_1 | capm 89/44 on met3, via3 from capm to met4 |

Each diode stripe is 20.00 by 0.25 um with one licon row (0.17 um licon and
0.04 um of diffusion each side), so 0.25 um is a legal width. Magic extracts
each stripe with area 5 um2 and perimeter 40.5 um, as esd_diodes.sp lists.

## Series resistance

`make layout` prints the series resistances below from the drawn geometry and
the kit's nominal Magic extraction figures (585 ohm a licon on p+, 185 on n+,
152 on poly, 9.3 an mcon, 4.5 a via, 3.41 a via2 or via3, 0.38 a via4; sheets
of 12.8 for li, 0.125 for met1 and met2, 0.047 for met3 and met4, 0.029 for
met5, 950 for the n-well, 4400 for the p-well and 48.2 for poly, in ohm a
square), and the well spreading of each diode group at the kit's high corner.

These formulas miss most of the drawn diode wiring: Magic links each diode to
its ties through the well over their centre spacing, and the current runs
along the tie's li before it leaves it (doc/failures/protection_estimates_rc.md).
The level's estimates therefore come from the RC extraction at the kit's
high corner (`python3 -m umbgate.rc_paths`, Magic's ngspice(hrhc) style),
which tests/test_protection_estimates.py repeats in CI and holds the estimates
to. Figures of this revision, in ohm:

| Path | Script, nominal | RC extraction, high corner | Level above |
|---|---|---|---|
| Dp group, PAD_P to VDD_ESD | dp_series_ohm 0.819 | 0.889 + 1.097 (floor 1.987) | Rdp 2.0 |
| Dn group, PAD_N to VSS | dn_series_ohm 2.137 | 0.591 + 3.742 (floor 4.333) | Rdn 4.35 |
| VDD to the clamp drains | vdd_bus_ohm 0.045 | 0.130 | Rbus_vdd 0.15 |
| VSS to the clamp sources | vss_bus_ohm 0.150 | 0.090 | Rbus_vss 0.1 |
| Dp ties to VDD_ESD | vdd_esd_bus_ohm 0.116 | inside the Dp path | |
| M1 gate | m1_gate_ohm 0.947 | not read | Rgate 1 |
| LNA ground, Md's source bar to VSS | lna_vss_ohm 0.666 | 9.70 to Md's sources, nominal (RC check) | |
| Well spreading, high corner | dp_well_high_ohm 0.325, dn_well_high_ohm 1.414 | Magic's links 0.586 (Dp), 2.234 (Dn) | |

The floor of a group is the sum of its two sides, with the well counted at
the larger of Magic's links and the script's high-corner spreading. Before
the ladders were redrawn (14 Dp and 10 Dn stripes, single-cut tie stacks
every 1.0 um, three tie fingers) the same extraction read 1.380 + 2.112 ohm
for Dp and 0.854 + 7.702 ohm for Dn.

The script's own figures below are still counted as they were.

How the figures are counted:
- A diode group counts its diode licons, the well as sheet times the 0.27 um
  gap over the facing length (two sides of each 20 um stripe), the tie licons
  whose centres face a diode stripe, and the pad side's mcons, stripe met1,
  buses and spine. The tie side's wiring belongs to the rail.
- The stripe met1 is fed from both ends (a twelfth). Each pad bus collects
  along its length (a third), the two in parallel, and the spine carries
  their current from its ends to the label at its centre.
- A tie stack collects half a pitch of li on each side. The via stacks,
  via3 and via4 count their cuts in parallel.
- A wire that collects current evenly along its length and delivers it at one
  end counts a third of its end-to-end resistance. A spine or bus with its
  label at the centre counts a twelfth.
- Contact arrays count their drawn cuts in parallel.
- The M1 fingers count a twelfth of their poly resistance each, being
  contacted at both ends. Each gate strip of a half row carries two islands
  to its end, and counts by the mean square of its current: its run to the
  outer island in full, two thirds of an island on met1 and met2, and a
  quarter of the gap on met2.
- The LNA ground counts the via3 between Md's source bar and the trunk, the
  trunk from that bar to a third of the way up its tie, the tie's via3
  array, the pillar up to the field, and the field's met3 from the pillar to
  the drop onto the clamp. The field counts its length over its height, plus
  the spreading out of the pillar (sheet over pi, times the log of the
  field's height over the pillar's width). Then come the drop, the via3 of
  the clamp's top VSS bar, the via4 and the clamp's VSS plane to the label.

## Wiring capacitance

The table in this section was read on the earlier ladders (14 Dp and 10 Dn
stripes with single-cut tie stacks), and has not been read again on the
redrawn ones. On these, the noise bench of the CI run of b343b8d reads the
pad capacitance besides the gate path at 579 to 708 fF (ss_hot), against 340
to 404 fF before.

Capacitance-only extraction of the core, read as the sum of the C lines of
build/extracted/umbgate_core.spice on each net and on each pair, after
`make layout && signoff extract signoff/umbgate_core.toml umbgate_core`.
The figures before are those of the previous revision of the script, in which
met1 and met2 followed every stripe, met3 and met4 fingers of both nets
crossed the ladders and the LNA straps of x and SOURCE alternated at a 2 um
pitch. The cascode node was then named xlna_x.

| Net or pair | Before (fF) | After (fF) |
|---|---|---|
| PAD_P, all | 189.9 | 109.8 |
| PAD_P to VDD_ESD | 185.5 | 92.1 |
| PAD_P to VSS | 4.1 | 11.6 |
| PAD_P to PAD_N | 0.4 | 5.4 |
| PAD_N, all | 137.9 | 82.0 |
| PAD_N to VSS | 137.5 | 76.6 |
| SOURCE to cascode | 124.2 | 56.6 |
| GATE to SOURCE | 44.8 | 36.5 |
| GATE to cascode | 31.3 | 24.3 |
| DRAIN to cascode | 64.0 | 30.2 |
| GATE, all | 121.5 | 104.8 |
| SOURCE, all | 183.0 | 104.8 |
| cascode, all | 243.7 | 131.3 |

M2's drain columns then still carried met1 over the whole finger beside the
cascode node's li, and the extracted core read K below one above 13 GHz
(doc/failures/cascode_drain_coupling.md). With their met1 only under the
drain bar, DRAIN to cascode reads 23.2 fF and CASG to DRAIN 11.7 fF, from
the same extraction.

What is left on the pads is mostly the ladder itself. The li of each diode
stripe faces the li of its two ties 0.35 um away over the whole stripe, about
29 fF on Dp and 21 fF on Dn by the kit's li sidewall figure, and the met1
pads of the tie stacks sit 0.16 um from the pad's met1 (about 24 fF on Dp,
read by halving the stacks, which breaks the rail estimate). The pad buses
over the substrate and the facing Dn and Dp buses, 0.3 um apart, give the
capacitance to VSS and between the pads. In the LNA the li and met1 of
neighbouring source and drain columns, 0.28 um apart, and the gate poly
beside them remain.

### LNA array

Pairs of the LNA nets, read the same way (sum of the C lines on each pair
after `make layout && signoff extract signoff/umbgate_core.toml
umbgate_core`), on the layout of b8a2fa9 (four rows of two 20-finger M1
islands), with every M1 island of 8 fingers (a28e28b), and with the met3
bars pulled 0.25 um inside the diffusion and li alone on the tap stripes
between the islands of a half (45c0f8c, the layout of this revision).

| Pair | b8a2fa9 (fF) | a28e28b (fF) | 45c0f8c (fF) |
|---|---|---|---|
| GATE to SOURCE | 36.5 | 42.0 | 39.6 |
| GATE to cascode | 24.3 | 25.9 | 22.0 |
| GATE to VSS | 41.4 | 45.7 | 44.2 |
| SOURCE to cascode | 56.6 | 64.5 | 57.4 |
| SOURCE to VSS | 10.1 | 18.9 | 16.7 |
| cascode to DRAIN | 23.2 | 23.2 | 21.3 |
| GATE, all | 104.8 | 116.1 | 108.2 |
| SOURCE, all | 104.8 | 127.4 | 115.4 |
| cascode, all | 124.5 | 137.0 | 121.4 |

Twenty islands have more ends than eight: more gate strip beside the met3
bars, more dummies and two more tap stripes. Most of the gate's coupling to
the cascode node and to SOURCE is lateral, from the met3 bars' edges to the
gate strips beside them, so pulling the bars back takes off more than a met4
shield above the gate could (doc/failures/lna_gate_shield.md).

The capacitance-only benches on the three layouts, all with the earlier
tuning (Ld 3 nH, Lg 8 nH):

| Figure | Corner | b8a2fa9 | a28e28b | 45c0f8c |
|---|---|---|---|---|
| sparam s21_db | tt | 13.42 dB | 13.27 dB | 13.39 dB |
| sparam s21_db | ss_hot | 11.60 dB | 11.44 dB | 11.57 dB |
| noise nf_db | tt | 2.48 dB | 2.51 dB | 2.49 dB |
| noise nf_db | ss_hot | 3.08 dB | 3.12 dB | 3.09 dB |
| replica, 3 sigma of 30 samples | tt | 10.55 % (worst corner) | 10.06 % | 10.06 % |

The b8a2fa9 figures are those of the CI run of b343b8d, whose layout is the
same. The other two columns come from `signoff sim signoff/umbgate.toml
replica sparam noise --corner tt,ss_hot -j 3 --out build/ci_step3` (and
build/ci_step2 for a28e28b). The replica row reads 8.67 % at ss_hot on both.

## Checks

From the whole `signoff run signoff/umbgate_core.toml -j 3` on the layout of
revision 45c0f8c, in the working tree (SIGNOFF PASS). Every figure is from
the drawn or extracted layout.

| Check | Result |
|---|---|
| DRC | zero errors in the kit's KLayout deck and in Magic's full rules, 17 s |
| LVS | 151 devices and 14 ports match, 18 s |
| Extraction (capacitance only) | 4785 fF of wiring |
| Ramp row, five corners | vgate_max_v 0.0125 to 0.0673 V (ss_hot), limit 0.3 V |
| Layout fault | caught by LVS, 24 s |
| Core area | 34,556 um2 |

The clean-clone CI run of 5720ade, on the same layout, passed the same
configuration whole again (DRC 18.5 s, extraction 18.9 s, LVS 20.4 s, the
ramp row and the layout fault), with the same figures.

While drawing, `make layout && signoff run signoff/umbgate_core.toml --only
drc,lvs` runs the first two in about 40 s.

The layout fault, tests/faults/layout_mirror_tie_via.patch, leaves out the via3
array that ties the VSS trunk of the LNA's centre column to its met3 pillar.
Md, Mr and the dummy islands then reach VSS only through the substrate, and
LVS fails with unmatched nets on their sources.

The replica fault, tests/faults/replica_cascode_at_vdd.patch, moves Mrc's gate
to VDD in the schematic and in the script alike. Its layout passes DRC and
LVS, and the replica row reads 20.0 % at tt with it, against 15 % (`signoff
sim signoff/umbgate.toml replica --corner tt -j 3` in a patched copy), and
25.9 % at ff_cold in the fault pass of the clean-clone CI run of 5720ade.

The stability sweep of the clean-clone CI run of 5720ade, on this array and
the retuned passives, reads a least K of 3.41 at 4.26 GHz (ff_cold).
Antenna and density rules were not run.

## RC check

`make rc-check` extracts the core with resistance (Magic, the kit's nominal
figures; runs/rc_check.toml) and reruns the replica, noise and sparam benches
at tt and ss_hot and the tlp bench at tt, ss_hot and ss_cold on it, with the
level's four protection estimates taken out (umbgate/rc_bench.py). It ran
on revision daa9966, the LNA ground tied into the MIM field's met3 and the
receive path retuned (Ld 3.9 nH, Lg 7.75 nH). Beside it are the
capacitance-only figures of the same revision (`signoff sim
signoff/umbgate.toml sparam noise --corner ... --out build/merged_rf`, and
the testmode bench's replica error with no mismatch from the CI run of
b343b8d) and the RC figures of b343b8d's layout, before the ground tie and
with the earlier tuning.

| Bench and figure | Corner | RC, daa9966 | Capacitance only, daa9966 | RC, b343b8d | Row's limit |
|---|---|---|---|---|---|
| replica error_pct (no mismatch) | tt | +1.65 % | +1.04 % (b343b8d) | -17.65 % | within 15 % |
| replica error_pct (no mismatch) | ss_hot | +1.73 % | +1.20 % (b343b8d) | -15.69 % | within 15 % |
| replica ilna_ma | tt, ss_hot | 2.961, 2.957 mA | 2.974, 2.969 mA | 3.653, 3.567 mA | |
| noise nf_db | tt | 2.63 dB | 2.45 dB | 2.67 dB | at most 5.0 dB |
| noise nf_db | ss_hot | 3.22 dB | 3.04 dB | 3.26 dB | at most 5.0 dB |
| noise pad_cap_ff | tt, ss_hot | 636, 698 fF | 635, 699 fF | 646, 708 fF | own 250 fF |
| sparam s21_db | tt | 14.39 dB | 14.58 dB | 13.30 dB | at least 11 dB, own 12.5 dB |
| sparam s21_db | ss_hot | 13.31 dB | 13.43 dB | 11.46 dB | at least 11 dB, own 12.5 dB |
| sparam s21_min_db | tt, ss_hot | 14.28, 12.94 dB | 14.47, 13.06 dB | not printed | own 12.0 dB |
| sparam s11_max_db | tt, ss_hot | -15.49, -17.09 dB | -15.99, -17.75 dB | -14.75, -15.84 dB | at most -7 dB |
| sparam k_min | tt, ss_hot | 3.47, 4.12 | 4.10, 4.83 | 3.62, 4.22 | at least 1 |
| sparam delta_max | tt, ss_hot | 0.9947, 0.9950 | 0.9936, 0.9938 | 0.9943, 0.9944 | at most 1 |
| sparam ilna_ma | tt, ss_hot | 2.959, 2.955 mA | 2.974, 2.969 mA | 3.349, 3.298 mA | |
| tlp vpad_pos_peak_v | tt, ss_hot, ss_cold | 2.795, 2.719, 2.988 V | not run | 2.795, 2.719, 2.988 V | at most 3.6 V |
| tlp vpad_neg_peak_v | tt, ss_hot, ss_cold | 2.823, 2.745, 2.879 V | not run | 2.823, 2.745, 2.880 V | at most 3.6 V |
| tlp ipad_pos_a, ipad_neg_a | ss_cold | 0.517, 0.518 A | not run | 0.517, 0.518 A | at least 0.5 A |

With the ground tied, the LNA current on the RC netlist is within 0.5 % of
the capacitance-only figure and the replica within 0.6 % of it, where
b343b8d's layout ran the LNA 12 to 23 % high. The wiring resistance still
costs 0.18 dB of NF and 0.12 to 0.19 dB of S21, well inside every row's
margin. The RC configuration carries only the locked rows, so the own rows
s21_margin and s21_band are read from its printed figures above: 13.31 dB
against 12.5 dB and 12.94 dB against 12.0 dB at ss_hot.

Run: `make rc-check` on revision daa9966, as its two steps started side by
side by hand (`signoff sim runs/rc_check.toml replica noise sparam --corner
tt,ss_hot --samples 0 -j 3 --out build/rc_check/rf` and `signoff sim
runs/rc_check.toml tlp --corner tt,ss_hot,ss_cold -j 3 --out
build/rc_check/tlp`). The first exited 0 after 40 minutes, the sparam runs
taking most of it. The tlp step exited 0 after 43 minutes, three corners
at once beside the first step. The pulse rows on
the RC netlist are unchanged to the millivolt by the LNA's changes, as
expected, since the ground tie and the islands are off the pulse path. The
capacitance-only pulse figures, with the level's high-corner estimates, are
in doc/esd_sizing.md and the README.

After the trigger was redrawn (revision 6fe54b2's netlist, the layout of
4c5a84d), the tlp step was rerun at tt and ss_cold (`signoff sim
runs/rc_check.toml tlp --corner tt,ss_cold -j 2 --out build/rc_check/tlp`,
about 65 minutes beside other runs). It reads +2.795 V and -2.823 V at tt
and +2.989 V and -2.880 V at ss_cold, at 0.520 and 0.517 A, the same as
before to the millivolt, so the trigger's new devices and the two corner
plates leave the pulse path as it was. The replica, noise and sparam steps
were not rerun on this layout, since the trigger is off the RF and bias
paths.

### LNA ground on the RC extraction

With the centre column's VSS trunk and the LNA ring tied into the MIM
field's met3 (lna_vss_ohm 0.666), the replica bench on the RC extraction
of revision 45c0f8c (the LNA layout of daa9966 with the earlier tuning, which
the replica does not see) reads the figures below, with the nominal sample
only.

| Corner | error_pct | ilna_ma | itest_ua | vcas_v |
|---|---|---|---|---|
| tt | +1.64 % | 2.962 mA | 150.51 uA | 1.309 V |
| ss_hot | +1.73 % | 2.958 mA | 150.44 uA | 1.358 V |
| ss_cold | +2.23 % | 2.942 mA | 150.38 uA | 1.361 V |

Run: `signoff sim runs/rc_check.toml replica --corner tt,ss_hot,ss_cold
--samples 0 -j 3 --out build/rc_replica`, 5 to 6 minutes for the three
corners at once, extraction included. Before the tie the same bench read
-17.65 % and 3.653 mA at tt and -15.69 % and 3.567 mA at ss_hot (table
above). With the tie and the earlier M1 islands (3778bff, 3.1 um trunk,
lna_vss_ohm 1.010) it read +1.68 %, +1.77 % and +2.28 %, and on a28e28b
+1.62 %, +1.71 % and +2.21 %. The capacitance-only nominal figure is +1.04 %
at tt (testmode bench, CI run of b343b8d).

The noise bench on the RC extraction of 45c0f8c, with the earlier tuning,
read nf_db 2.67 dB at tt and 3.26 dB at ss_hot (pad_cap_ff 646 and 707 fF),
against 2.49 and 3.09 dB on the capacitance-only extraction (`signoff sim
runs/rc_check.toml noise --corner tt,ss_hot -j 2 --out build/rc_noise`,
about 15 minutes). The retuned figures are in the table above.

On the RC netlist of 45c0f8c (build/rc_replica/netlists/umbgate_core.spice, the
kit's nominal figures) the effective resistance from the VSS port to Md's
eight source terminals tied together is 9.70 ohm, and 9.63 ohm to Mr's,
where the design review (H6) read 47 and 53 ohm before the tie. Most of it lies inside
the island, in the licons and li of its source columns, which every M1
island has as well: from the SOURCE port to M1's 160 source terminals the
same netlist reads 0.639 ohm, 12.8 ohm for one twentieth of M1. The
resistances were solved with umbgate.rc_paths.effective on the netlist's
resistors.

The same reading on the layout of b8a2fa9, extracted with resistance in the
same way (`signoff extract runs/rc_check.toml umbgate_core`), and on
45c0f8c:

| From the VSS port to | b8a2fa9 (ohm) | 45c0f8c (ohm) |
|---|---|---|
| Md's sources | 52.9 | 9.70 |
| Mr's sources | 53.1 | 9.63 |
| Mv's sources | 98.4 | 48.3 |
| Rv's lower terminal | 54.9 | 21.4 |
| M1's sources from SOURCE, times 20 | 13.6 | 12.8 |

What remains on Mv and Rv is also inside the devices: a met3 strap drawn
straight from Rv's lower head into Cb's bottom plate took only 3 ohm off
Rv's terminal and nothing off Mv's, so it was not kept.

## The trigger drawn

The trigger is drawn as rail_trigger.sp stands in this revision. Six chains
of straight segments, 46 in all, sit above one row of stages: the 5-segment
pull-down from the clamp gate, the 15-segment hold timer to hold, the
13-segment detector to rc, the 3-segment pull-down of n1, the 5-segment
pull-up of n4 (Xu1 to Xu5) and the 5-segment release delay from n4 to n4d
(Xl1 to Xl5). The n1 pull-down uses 0.35 by 17.725 um segments and the others
0.69 by 19.8 um. The stages run from Xp5 and Xn5 on the left to the release
PMOS Xp9 on the right, with Xc3 beyond them. The chains and stages are the
lists CHAINS, STAGES and EXTRA at the head of the trigger section of the
script, so a change to rail_trigger.sp is redrawn there.

Xc4 (25 by 25 um) and Xcl (22 by 22 um) no longer fit beside the longer band
of segments, so they sit one above the other in the corner left of the MIM
field, above the diodes, where the core had no drawing. Their bottom plates
join the field's met3 sheet (VSS), and the core keeps its size.

- Every MOS has the fingers the schematic lists. Xn2 has 10 fingers
  and Xn6 has 6, each 4 um wide. Xn6 sits under Xp5 at the right end of the
  first stage, and its gate reaches f on met4.
- Xn3, Xn4, Xp1, Xp8 and Xp9 are single 8 um fingers, taller than a row.
  Xp1, Xp8 and Xp9 reach down into the nfet row with the nwell stepped down
  under them, and Xn3 and Xn4 reach up with the nwell stepped up round them.
  Xp3 sits above Xn3 and Xp4 beside Xn4.
- Xp1, Xp4, Xp7 and Xp9 are covered by lvtn (125/44), 0.25 um beyond their
  diffusion on every side. That covers the 0.18 um Magic grows round a low-Vt
  gate (lvtn.4b) and the deck's 0.38 um width, and every other gate is at
  least 0.9 um away (Xn4 from Xp4's lvtn). Magic extracts all four as
  pfet_01v8_lvt.
- Magic extracts a 0.35 um segment as the kit's res_high_po_0p35, and LVS
  compares its length. That model reads 22.5 kohm at l 19.8 at tt, against
  20.2 kohm for the generic res_high_po at w 0.35, so the schematic lists Xd1
  to Xd3 as res_high_po_0p35 at l 17.725 (20.2 kohm at tt). The two models
  differ by up to 3 % at the high and low resistor corners.
- One rpm and one psdm box cover the whole band of segments, because 0.35 um
  segments at the 1.4 um pitch leave 0.13 um gaps between their own boxes,
  also towards the chain beside them.
- hold runs on met4 under the segments and rises over the n4 pull-up into the
  field gap. n1 passes under the rc wire on met2 to its chain. Xu1 takes VDD
  from the n-well rail in met1, and n4d returns to the gate of Xp9 on met3.
- n4 crosses the row on met4 to the top of its two chains. n4 and n4d rise on
  met5 beside the chains and run left over the field's bottom row to Xc4 and
  Xcl, about 140 and 210 um of wire. Each via4 lands just outside its plate,
  because Magic cuts a plate's via3 contact short where a via4 comes near it.
  On the capacitance-only extraction n4 carries 162 fF of wiring and n4d
  115 fF, against 1.3 and 1 pF of plate, and rc couples 12 fF to n4d and
  6 fF to n4.
- Each chain starts on the side CHAINS gives it and ends on the side its count
  sets. The script stops if a free end is not on the side its wiring expects.

With the earlier trigger (13-segment timer, no release path) and the
redrawn ladders in one layout, the CI run of b343b8d read the ramp row at
0.0125 to 0.0673 V, the leakage row at 0.545 uA (ff_hot) and the powered
positive pulse at 3.60 to 4.15 V on the extracted core (doc/esd_sizing.md).

The present drawing passes `make layout && signoff run
signoff/umbgate_core.toml --only drc,lvs`, with no violation in the KLayout
deck or Magic's full rules and 165 devices and 14 ports matched. The ramp
and power-up benches at tt (`signoff sim signoff/umbgate.toml ramp powerup
--corner tt`) read the figures below on the capacitance-only extraction,
beside the same run with `--schematic`.

| Figure | Extracted core | Schematic | Row's limit |
|---|---|---|---|
| ramp vgate_max_v | 0.0137 V | 0.0118 V | at most 0.3 V |
| ramp vdd_at_peak_v | 0.282 V | 0.251 V | |
| ramp trigger_tau_us | 0.432 us | 0.413 us | |
| powerup vdd_min_pct | 99.87 % | 99.87 % | at least 95 % |
| powerup vgate_late_v | 1.8e-9 V | 6.7e-11 V | at most 0.3 V |
| powerup gate_crossings | 2 | 2 | |
| powerup isupply_end_ma | 0.229 mA | 0.229 mA | |
| powerup lead_peak_v | 0.418 V | 0.408 V | |

The wiring on rc lengthens the detector's time constant by about 5 %.

## Not drawn

The pad metal, test_mux and lna_passives are not in the core. The layout has
no fill and no seal ring.
