# Crossing corners

The five sign-off corners move the passives with the transistors: resistors
and capacitors high at ss, low at ff. Three more corners cross them, and the
fast process also runs at the low supply. They are defined in
runs/crossings.toml, which includes signoff/umbgate.toml and adds only these
corners, so CI never runs them.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.62 V | -40 C | low |
| ff_hot_high_rc | ff | 1.98 V | 85 C | high |
| ff_hot_low_vdd | ff | 1.62 V | 85 C | low |

Each block's shortest bench runs once at each of them, the replica without
mismatch:

    make crossings

which runs `signoff sim runs/crossings.toml tlp ramp leakage replica sparam
noise power --corner ss_cold_low_rc,ff_hot_high_rc,ff_hot_low_vdd --samples 0
-j 2 --out build/crossings` and keeps what it prints in build/crossings.log.
It exits non-zero when a row misses, and it does now, on the project's own
pad capacitance row. The whole run took about 10 minutes on two cores, beside
a CI run.

## Results

Every figure is from `make crossings` on revision 5ee5940 (the redrawn
ladders, the second trigger, the LNA array of 20 islands with its ground in
the MIM field, and the receive path at Ld 3.9 nH and Lg 7.75 nH), on the
extracted core with the coils, DC block, divider and test mux on the
schematic. Figures in italics have no row.

| Bench | Figure | Limit | ss_cold_low_rc | ff_hot_high_rc | ff_hot_low_vdd |
|---|---|---|---|---|---|
| tlp | vpad_pos_peak_v | at most 3.6 V | 3.394 | 3.024 | 3.024 |
| tlp | vpad_neg_peak_v | at most 3.6 V | 3.257 | 3.124 | 3.124 |
| tlp | ipad_pos_a | own, at least 0.5 A | 0.509 | 0.516 | 0.516 |
| tlp | *diode_drop_v* | | 2.123 | 1.874 | 1.874 |
| tlp | *rail_drop_v* | | 0.127 | 0.129 | 0.129 |
| tlp | *clamp_drop_v* | | 1.112 | 1.011 | 1.012 |
| ramp | vgate_max_v | at most 0.3 V | 0.0118 | 0.0580 | 0.0226 |
| ramp | *trigger_tau_us* | | 0.317 | 0.576 | 0.345 |
| ramp | *vdd_at_peak_v* | | 0.929 | 0.535 | 0.485 |
| leakage | iclamp_ua | at most 1 uA | 0.0018 | 0.545 | 0.402 |
| replica | error_pct, one run | within +/-15 % | +1.42 | +0.73 | +0.94 |
| replica | *ilna_ma* | | 2.960 | 2.987 | 2.981 |
| replica | *drain_gap_mv* | | 30.7 | 61.6 | 39.3 |
| replica | *vcas_v* | | 1.258 | 1.365 | 1.198 |
| sparam | s21_db | at least 11 dB, own 12.5 dB | 14.47 | 13.98 | 13.44 |
| sparam | s21_min_db | own, at least 12.0 dB | 14.13 | 13.63 | 13.10 |
| sparam | s11_max_db | at most -7 dB (-10 stretch) | -15.90 | -15.63 | -13.47 |
| sparam | k_min | at least 1 | 4.08 | 3.96 | 3.98 |
| sparam | delta_max | at most 1 | 0.9930 | 0.9940 | 0.9936 |
| sparam | *s22_db* | | -8.82 | -10.88 | -8.49 |
| noise | nf_db | at most 5 dB | 1.92 | 2.85 | 2.93 |
| noise | pad_cap_ff | at most 250 fF (own row) | 648 | 616 | 599 |
| power | pdd_mw, corner supply | at most 12 mW | 5.16 | 6.37 | 5.20 |

Every row of the specification is met at the three crossings, and so are
the own rows s21_margin and s21_band. The project's own pad capacitance row
misses there as at the five sign-off corners, and stands in signoff/pending.
The closest rows are the positive pulse at ss_cold_low_rc (3.39 V against
3.6 V), the leakage at ff_hot_high_rc (0.545 uA against 1 uA) and, of the
RF rows, S21 over the band at ff_hot_low_vdd (13.10 dB against the own
12.0 dB). With the passives crossed against the transistors, the load tank's
peak moves the other way from the sign-off corners, and the band keeps more
than 1 dB over the own row at all three. The replica row proper is three
sigma of 30 samples, so its single run here only shows the systematic error,
+0.7 to +1.4 %. The power bench runs at the corner's supply, so only its tt
figure is the specification's power at 1.8 V.

On the first drawn layout (14 Dp and 10 Dn stripes, a 3000 um clamp, the
first trigger, Ld 3 nH) the same run read 3.286 V for the positive pulse
at ss_cold_low_rc, 11.95 dB for S21 at ff_hot_high_rc and 353 to 377 fF of
pad capacitance. On the schematic of 042b1e7, before the core was drawn, it
read 3.283 V, 13.33 dB and 174 to 198 fF.

### Third trigger

With the trigger redrawn for its release (layout of 24e0726), the protection
benches were rerun alone at the three crossings (`signoff sim
runs/crossings.toml ramp leakage tlp --corner
ss_cold_low_rc,ff_hot_high_rc,ff_hot_low_vdd -j 1`, extracted). Every row
holds, and the RF, replica and power benches were not rerun, since the
trigger is off their paths.

| Figure | Limit | ss_cold_low_rc | ff_hot_high_rc | ff_hot_low_vdd |
|---|---|---|---|---|
| ramp vgate_max_v | at most 0.3 V | 0.011 V | 0.017 V | 0.013 V |
| leakage iclamp_ua | at most 1 uA | 0.0018 uA | 0.545 uA | 0.402 uA |
| tlp vpad_pos_peak_v | at most 3.6 V | 3.395 V | 3.024 V | 3.024 V |
| tlp vpad_neg_peak_v | at most 3.6 V | 3.258 V | 3.125 V | 3.124 V |
| tlp ipad_pos_a | at least 0.5 A | 0.509 A | 0.516 A | 0.516 A |

## Misses

- Before the replica bench read the LNA current across Rls alone, it read
  -29.6 to -30.1 % at all three crossings (and at the five sign-off corners),
  from the bench and not the circuit (failures/replica_probe_core_vss.md).
- A first run on a working tree between the diode and core changes stopped
  on "timestep too small" in the tlp bench at all three crossings, as in
  failures/tlp_timestep.md. The run above, with that note's tolerances,
  converged.
