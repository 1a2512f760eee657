# Bias mirror and replica

IREF (150 uA from the tester or the bench) is sunk into the drain of Mdc, and
Md takes its gate from that node, so Md is a wide-swing cascoded diode. Md is 8
fingers of M1 and M1 is 160, which sets the LNA at 3 mA. The replica Mr is 8
more fingers of M1 under Mrc, a 1:20 copy of M2. Mrc's drain goes straight to
TEST, and the replica is switched at Mr's gate, so no switch carries the
replica current.

M2, Mdc and Mrc share VCAS. It is one Mdc finger at Mdc's current density
stacked on an 11 kohm res_high_po, fed through a pfet mirror from two Md
fingers (about 38 uA, twice). The drains of M1, Md and Mr then sit at the drop
across that resistor, 0.37 to 0.42 V at every corner.

## Ground

Md's and Mr's sources must sit where M1's source coil returns, the core's
VSS port, because every millivolt between them moves M1's current by about
1.2 % (gm/ID near 12). The mirror branches put about 0.34 mA through that
ground. In the drawn core the centre column of the LNA array, which holds Md,
Mr and their dummies, has a 4.7 um met4 trunk tied by a via3 array to a met3
pillar in the MIM field's met3, the decap's bottom plate, which is VSS and
joins the clamp's VSS bar. The layout script prints the path from the drawn
geometry as `lna_vss_ohm` (0.666 ohm). The first drawing reached VSS
through a single-cut via stack and 81 um of 0.41 um met1 instead, about
47 ohm, which only an extraction with resistance shows
(doc/failures/lna_ground_through_ring.md).

| Layout | Corner | error_pct | ilna_ma |
|---|---|---|---|
| guard ring through met1 (b343b8d) | tt | -17.65 % | 3.653 |
| guard ring through met1 (b343b8d) | ss_hot | -15.69 % | 3.567 |
| met4 trunk into the field | tt | +1.65 % | 2.961 |
| met4 trunk into the field | ss_hot | +1.73 % | 2.957 |
| met4 trunk into the field (45c0f8c) | ss_cold | +2.23 % | 2.942 |

These are the replica bench on the core extracted with resistance, nominal
sample, no mismatch, with the level's protection estimates taken out
(umbgate/rc_bench.py). The first two rows are from `make rc-check` on
b343b8d's layout, the next two from `make rc-check` on revision daa9966, and the
last from `signoff sim runs/rc_check.toml replica --corner ss_cold --samples
0` on revision 45c0f8c, whose LNA layout is the same. On the
capacitance-only extraction the same figure is +1.0 to +1.6 %.

## Test mux

| Switch | On | Off |
|---|---|---|
| Bias (BIASSW) | transmission gate from the IREF node, LNA_OFF low | open, BIASSW pulled to VSS |
| Mr gate (MRG) | transmission gate from the IREF node, REPLICA_EN high | MRG pulled to VSS |
| M2 gate (CASG) | pfet from VCAS, LNA_OFF low | CASG pulled to VSS |

At ss_cold the pfet halves are off at the 0.85 V bias, so the nfets carry the
level alone. The bias switch nfet is 64 um to settle M1's gate within 1 mV in
800 ns there.

## Results

From `signoff sim signoff/umbgate.toml replica --corner C` on the schematic
with all blocks as transistors. The first five columns are the run without
mismatch, the last two the 30 fixed-seed mismatch samples of the locked row.

| Corner | ilna_ma | itest_ua | error_pct | drain_gap_mv | vcas_v | Mean +/- 3 sigma | Sigma |
|---|---|---|---|---|---|---|---|
| tt | 2.974 | 150.26 | 1.04 | 44.5 | 1.304 | -6.94 / +8.20 % | 2.52 % |
| ss_cold | 2.976 | 150.11 | 0.88 | 33.8 | 1.346 | -7.94 / +8.79 % | 2.79 % |
| ss_hot | 2.986 | 150.23 | 0.61 | 34.3 | 1.345 | -6.56 / +7.04 % | 2.27 % |
| ff_hot | 2.973 | 150.42 | 1.19 | 55.7 | 1.247 | -6.36 / +7.96 % | 2.39 % |
| ff_cold | 2.957 | 150.29 | 1.66 | 53.6 | 1.253 | -7.54 / +9.92 % | 2.91 % |

The whole sign-off run, whose samples are drawn afresh for that run, read
12.46 % at ff_cold as its worst (README.md), and the 300-sample runs below
narrow that. The gm/ID script (`make tables`) reads 13.0 % at 3 sigma for
two 8-finger devices, which scales to 9.4 % for Mr against the 20 times
larger M1. That is the pair the row compares, since Md's own error reaches
both.

The systematic error is +0.6 to +1.7 %. M1's source sits a little above VSS
on the source coil's resistance, which raises the error, and M2 runs at a
higher Vds than Mrc at L = 0.15 um, which leaves the 34 to 56 mV drain gap
that lowers it.

The `mrc_margin_mv` review figure takes Vth as a fixed 0.7 V, below the kit's
0.73 to 0.88 V, so it reads low. The kit's own Vds - Vdsat for Mrc was 0.33 to
0.44 V in the same runs.

In normal mode (REPLICA_EN low) TEST carries 47 pA at ff_hot and 3.5 pA at tt,
from a copy of the replica bench with the mode changed. In LNA off mode GATE,
BIASSW, CASG and MRG all go to VSS and the LNA current is zero (tt and ff_hot,
same kind of copy).

## 300-sample runs

Thirty samples give a sigma that is uncertain by about 13 % of itself, so
the replica row is also run with 300 samples at tt and at the two cold
corners, outside CI:

    make replica-300

which runs `signoff sim signoff/umbgate.toml replica --corner CORNER
--samples 300 -j 6 --out build/replica_300_CORNER` for ss_cold, ff_cold and
tt, on the extracted core with the bench at its operating point. The three
corners took 11 minutes on six cores. Mean and sigma are over the 300
`error_pct` values in the samples' run.log files, with the sample standard
deviation, and the mean +/- 3 sigma matches the row's figure that signoff
prints.

| Corner | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Row figure | LNA current sigma |
|---|---|---|---|---|---|---|
| ss_cold | +1.52 % | 3.43 % | -8.77 % | +11.81 % | 11.81 % | 3.30 % |
| ff_cold | +0.85 % | 3.53 % | -9.73 % | +11.43 % | 11.43 % | 3.41 % |
| tt | +0.99 % | 3.08 % | -8.26 % | +10.24 % | 10.24 % | 2.98 % |

After the mirror's ground was tied to the MIM field's met3 and M1 was
redrawn as 20 islands of 8 fingers, ss_cold was run again the same way
(`signoff sim signoff/umbgate.toml replica --corner ss_cold --samples 300
-j 2 --out build/replica_300_ss_cold` on revision daa9966, 20 minutes on two
cores):

| Corner | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Row figure | LNA current sigma |
|---|---|---|---|---|---|---|
| ss_cold | +1.60 % | 3.50 % | -8.89 % | +12.09 % | 12.09 % | 3.36 % |

Sigma moved by 2 %, within what 300 samples can tell apart. tt and ff_cold
were not rerun on this layout.

With 300 samples sigma is known to about 4 % of itself, so the worst figure,
12.1 % at ss_cold, stands within about 0.5 %. That is under 13 %, above which
M1, Md and Mr would have to grow together, but about 1.1 % above the 11 %
allotted to the replica's error. Sigma is about a fifth above the
schematic's, as F1 expected for fingers drawn as separate devices. The same
runs on the schematic of 042b1e7, before the core was drawn, read:

| Corner | Mean | Sigma | Mean + 3 sigma |
|---|---|---|---|
| ss_cold | +0.93 % | 2.86 % | +9.51 % |
| ff_cold | +1.70 % | 2.99 % | +10.68 % |
| tt | +1.08 % | 2.59 % | +8.85 % |

## Open

- The LNA current's own spread is 3.0 to 3.4 % per sigma on the extracted
  core (2.4 to 2.8 % on the schematic), so its 3 sigma is 9 to 10 % against
  the 10 % budget, because Md has only 8 fingers.
- After power-up at ss_cold CASG needs about 400 ns to reach VCAS and M1's
  gate about 800 ns, so the function bench waits 1 us after its ramp.
