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
pad capacitance row. The whole run took 2 minutes on two cores.

## Results

Every figure is from `make crossings` on the extracted core, with the coils,
DC block, divider and test mux on the schematic, and with the benches' present
tolerances and steps (the tlp bench's `abstol=1e-7`, the replica bench's
operating point). Figures in italics have no row.

| Bench | Figure | Limit | ss_cold_low_rc | ff_hot_high_rc | ff_hot_low_vdd |
|---|---|---|---|---|---|
| tlp | vpad_pos_peak_v | at most 3.6 V | 3.286 | 2.948 | 2.949 |
| tlp | vpad_neg_peak_v | at most 3.6 V | 3.106 | 2.982 | 2.982 |
| tlp | *diode_drop_v* | | 1.866 | 1.622 | 1.622 |
| tlp | *rail_drop_v* | | 0.198 | 0.200 | 0.200 |
| tlp | *clamp_drop_v* | | 1.210 | 1.120 | 1.120 |
| ramp | vgate_max_v | at most 0.3 V | 0.0086 | 0.0463 | 0.0170 |
| ramp | *trigger_tau_us* | | 0.318 | 0.578 | 0.346 |
| ramp | *vdd_at_peak_v* | | 0.929 | 0.519 | 0.469 |
| leakage | iclamp_ua | at most 1 uA | 0.0012 | 0.280 | 0.197 |
| replica | error_pct, one run | within +/-15 % | +1.41 | +0.72 | +0.94 |
| replica | *ilna_ma* | | 2.961 | 2.987 | 2.981 |
| replica | *drain_gap_mv* | | 30.9 | 61.9 | 39.5 |
| replica | *vcas_v* | | 1.258 | 1.365 | 1.198 |
| replica | *mrc_margin_mv* | | 341 | 234 | 401 |
| sparam | s21_db | at least 11 dB | 13.60 | 11.95 | 12.56 |
| sparam | s11_max_db | at most -7 dB (-10 stretch) | -12.26 | -11.25 | -10.74 |
| sparam | k_min | at least 1 | 4.18 | 4.05 | 4.12 |
| sparam | *k_min_freq_ghz* | | 5.18 | 5.28 | 5.12 |
| sparam | delta_max | at most 1 | 0.9937 | 0.9945 | 0.9942 |
| sparam | *s22_db* | | -12.82 | -6.63 | -12.29 |
| noise | nf_db | at most 5 dB | 1.91 | 2.90 | 2.95 |
| noise | pad_cap_ff | at most 250 fF (own row) | 377 | 364 | 353 |
| power | pdd_mw, corner supply | at most 12 mW | 5.16 | 6.37 | 5.20 |
| power | *ilna_ma* | | 2.961 | 2.987 | 2.981 |

Every row of the specification is met at the three crossings. The project's
own pad capacitance row misses there as at the five sign-off corners, and
stands in signoff/pending (failures/pad_capacitance_extracted.md). The
closest rows are the positive pulse at ss_cold_low_rc (3.29 V against 3.6 V),
S21 at ff_hot_high_rc (11.95 dB against 11 dB) and S11 at ff_hot_low_vdd
(-10.7 dB). The trigger time constant at ff_hot_high_rc, 0.578 us, is above
the plan's 0.55 us, and the ramp row still holds there with 0.046 V. The
replica row proper is three sigma of 30 samples, so its single run here only
shows the systematic error, +0.7 to +1.4 %. The power bench runs at the
corner's supply, so only its tt figure is the specification's power at 1.8 V.

The same run on the schematic of 042b1e7, before the core was drawn, read
3.283 V for the positive pulse at ss_cold_low_rc, 13.33 dB for S21 at
ff_hot_high_rc and 174 to 198 fF of pad capacitance.

## Misses

- Before the replica bench read the LNA current across Rls alone, it read
  -29.6 to -30.1 % at all three crossings (and at the five sign-off corners),
  from the bench and not the circuit (failures/replica_probe_core_vss.md).
- A first run on a working tree between the diode and core changes stopped
  on "timestep too small" in the tlp bench at all three crossings, as in
  failures/tlp_timestep.md. The run above, with that note's tolerances,
  converged.
