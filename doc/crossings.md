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
It exits non-zero when a row misses. The whole run takes about 75 s on two
cores.

## Results

Every figure is from the schematic of 042b1e7, with the pad core as one
subcircuit and the replica bench reading the LNA current across Rls alone.
The trigger's on-time change was not in it. Figures in italics have no row.

| Bench | Figure | Limit | ss_cold_low_rc | ff_hot_high_rc | ff_hot_low_vdd |
|---|---|---|---|---|---|
| tlp | vpad_pos_peak_v | at most 3.6 V | 3.283 | 2.950 | 2.950 |
| tlp | vpad_neg_peak_v | at most 3.6 V | 3.106 | 2.982 | 2.982 |
| tlp | *diode_drop_v* | | 1.866 | 1.622 | 1.622 |
| tlp | *rail_drop_v* | | 0.198 | 0.200 | 0.200 |
| tlp | *clamp_drop_v* | | 1.207 | 1.122 | 1.122 |
| tlp | *vdd_peak_v* | | 1.653 | 1.339 | 1.377 |
| ramp | vgate_max_v | at most 0.3 V | 0.0074 | 0.0571 | 0.0182 |
| ramp | *trigger_tau_us* | | 0.302 | 0.556 | 0.330 |
| ramp | *vdd_at_peak_v* | | 0.831 | 0.521 | 0.473 |
| leakage | iclamp_ua | at most 1 uA | 0.00008 | 0.265 | 0.186 |
| replica | error_pct, one run | within +/-15 % | +0.71 | +1.34 | +1.56 |
| replica | *ilna_ma* | | 2.981 | 2.968 | 2.963 |
| replica | *drain_gap_mv* | | 31.7 | 61.3 | 38.7 |
| replica | *vcas_v* | | 1.249 | 1.376 | 1.206 |
| replica | *mrc_margin_mv* | | 349 | 223 | 392 |
| sparam | s21_db | at least 11 dB | 14.52 | 13.33 | 13.52 |
| sparam | s11_max_db | at most -7 dB (-10 stretch) | -14.66 | -14.33 | -12.72 |
| sparam | k_min | at least 1 | 5.31 | 4.86 | 4.80 |
| sparam | *k_min_freq_ghz* | | 5.22 | 5.46 | 5.36 |
| sparam | delta_max | at most 1 | 0.9935 | 0.9944 | 0.9940 |
| sparam | *s22_db* | | -10.73 | -7.62 | -10.36 |
| noise | nf_db | at most 5 dB | 1.67 | 2.55 | 2.61 |
| noise | pad_cap_ff | at most 250 fF | 198 | 177 | 174 |
| power | pdd_mw, corner supply | at most 12 mW | 5.19 | 6.34 | 5.17 |
| power | *ilna_ma* | | 2.982 | 2.969 | 2.963 |

Every row is met at the three crossings. The closest are the positive pulse
at ss_cold_low_rc (3.28 V against 3.6 V) and S11 at ff_hot_low_vdd
(-12.7 dB). The pulse reads within 1 mV of ss_cold itself (3.282 V from
`signoff sim signoff/umbgate.toml tlp --corner ss_cold`), so the passives
barely move it. The replica
row proper is three sigma of 30 samples, so its single run here only shows
the systematic error, which stays within +0.7 to +1.6 %. The power bench runs
at the corner's supply, so only its tt figure is the specification's power at
1.8 V.

## Misses

- Before the replica bench read the LNA current across Rls alone, it read
  -29.6 to -30.1 % at all three crossings (and at the five sign-off corners),
  from the bench and not the circuit (failures/replica_probe_core_vss.md).
- A first run on a working tree between the diode and core changes stopped
  on "timestep too small" in the tlp bench at all three crossings, as in
  failures/tlp_timestep.md. The run above, with that note's tolerances,
  converged.
