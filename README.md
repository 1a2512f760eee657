# umbgate

umbgate is the 2.4 GHz receive input of a Bluetooth Low Energy
microcontroller on SKY130 (sky130A, sky130_fd_pr devices). It holds the RF
pad, its ESD protection, an inductively degenerated cascode LNA, the LNA's
bias mirror with a 1:20 replica of the input device, and a test mux, designed
as one block because the pad capacitance costs more noise figure than the
amplifier does. A tester with no RF instrument screens each die through the
replica current on TEST and the pad leakage with the LNA off.

The protection is an externally triggered clamp: an RC detector, a hold timer
and a chain of inverters decide when a wide nfet_01v8 rail clamp conducts. A
positive pulse on the pad flows through the p+/n-well diodes into VDD and
through the clamp to VSS, a negative one from VSS through the n+/p-well
diodes. The blocks inside the dashed box are drawn as one core, umbgate_core,
by layout/umbgate_core.py; the coils, the DC block, the divider and the test
mux stay schematic in the level above.

```
 chip VDD ----+---------------------------+----------------------- Ld 3 nH (Q 8) --+
              | 0.2 ohm                    |                                        |
  +- - - - - -|- - - - - - - - - umbgate_core (drawn) - - - - - - - - - - - - - - -|- - +
  |        VDD_ESD                        VDD                                      DRAIN |
  |           |                            |                                        |    |
  |          Dp  14 stripes      rail_trigger -> rail_clamp, supply_decap       M2 (CASG)|
  |           |                            |                                        |    |
  |         PAD_P         Dn 10 stripes   VSS ---- every body, ties, Dn, clamp   cascode |
  |           |            |                                                        |    |
  |           |          PAD_N                                               GATE - M1   |
  |           |            |                bias_mirror: Md, Mdc, VCAS,            |     |
  |           |            |                replica Mr, Mrc -> TEST             SOURCE   |
  +- - - - - -|- - - - - - | - - - - - - - - - - - - - - - - - - - - - - - - - - -|- - - +
           1.5 ohm      4.3 ohm       VSS -- 0.2 ohm -- chip VSS        Ls 0.5 nH to core VSS
              +---- PAD ---+-- Lg 8 nH -- Cdc -- Rgate 1 ohm -- GATE
                     |
             50 ohm source, 35 fF pad metal          C1, C2 divider from DRAIN -- RFOUT (50 ohm)

   IREF, VCAS, BIASSW, MRG, CASG <-> test_mux <-- REPLICA_EN, LNA_OFF (decoder not built yet)
```

## Results

The figures below come from the whole sign-off run in a fresh clone of
revision 8d71d7b with an empty HOME (`.ci/run`, which runs `make check`),
with the core extracted from its layout (capacitance only, Magic) and the
coils, the DC block, the divider and the test mux on the schematic. Later
revisions change documents, the wording of a planted fault's header, the time
limit of the long-pulse run outside CI, and the replica pin's source in
benches/mode_pins.sp, now a plain DC level. The clean-clone run of b87690d
after that last change read the same table but for the replica row's lower
bound at ss_cold (-10.628 against -10.629 %) and took 339 s. signoff prints these rows
as "met on the schematic" because those cells are not drawn. A row's worst
figure is over the five corners (tt, ss_cold, ss_hot, ff_hot, ff_cold) unless
the row names fewer. The run took 355 s on 8 cores: 33 s of unit tests and
321 s for both sign-off configurations.

| Row | Limit | Worst | Corner | Status | Source |
|---|---|---|---|---|---|
| nf | at most 5.0 dB | 3.06 dB | ss_hot | met | extracted |
| s21 | at least 11 dB | 11.40 dB | ss_hot | met | extracted |
| s11 | at most -7 dB | -10.78 dB | ff_hot | met | extracted |
| s11_10db (stretch) | at most -10 dB | -10.78 dB | ff_hot | met | extracted |
| stability_k | at least 1 | 3.38 at 5.66 GHz | ff_cold | met | extracted |
| stability_delta | at most 1 | 0.9943 | ss_hot | met | extracted |
| iip3 (stretch) | at least -10 dBm | -1.04 dBm | tt only | met | extracted |
| function_tt | at least 11 dB | 13.16 dB | tt only | met | extracted |
| function | at least 11 dB | 11.35 dB | ss_hot | met | extracted |
| power | at most 12 mW | 5.77 mW | tt only | met | extracted |
| esd_positive | at most 3.6 V | 3.28 V | ss_cold | met | extracted |
| esd_negative | at most 3.6 V | 3.11 V | ss_cold | met | extracted |
| false_trigger | at most 0.3 V | 0.074 V | ss_hot | met | extracted |
| clamp_leakage | at most 1 uA | 0.28 uA | ff_hot | met | extracted |
| replica | within +/-15 % | 11.53 % | ss_cold, 3 sigma of 30 samples | met | extracted |
| model_nf | within +/-0.5 dB | none | | pending, model not built | model |
| logic_bench, logic_reset | at most 0 | none | | pending, decoder not built | |
| logic_setup, logic_hold, logic_route | | none | | pending, decoder not built | |
| pad_capacitance (own row) | at most 250 fF | 404 fF | ss_hot | missed, listed in signoff/pending | extracted |
| false_trigger, core alone (umbgate_core) | at most 0.3 V | 0.074 V | ss_hot | met | extracted |

The planted fault of signoff/umbgate.toml (Mrc's gate on VDD, in the
schematic and the layout) failed the replica row, and
signoff/umbgate_core.toml passed whole (`SIGNOFF PASS`): zero errors in
KLayout's and Magic's DRC, LVS matched (114 devices, 14 ports, as the LVS
report counts them), its ramp row at five corners, and the layout fault
caught by LVS. The core is 29,425 um2 (223.6 by 131.6 um).

![Core layout](doc/umbgate_core_layout.png)

The pad capacitance misses the project's own 250 fF budget. The diodes are
sized by contact count for the pulse rows, and their li and tie contacts
beside every stripe cost about 180 fF of wiring (three attempts in
doc/failures/pad_capacitance_extracted.md). NF and S11 are met with it, but
S21 at ss_hot has only 0.4 dB of margin on the extracted core, against 1.9 dB
on the schematic.

The replica row's 30 samples in the same run read, as mean +/- 3 sigma:

| Corner | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| tt | +0.47 % | 3.18 % | -9.06 % | +10.01 % |
| ss_cold | +0.94 % | 3.53 % | -9.64 % | +11.53 % |
| ss_hot | +0.68 % | 2.88 % | -7.96 % | +9.31 % |
| ff_hot | +0.04 % | 2.99 % | -8.94 % | +9.02 % |
| ff_cold | +0.26 % | 3.63 % | -10.63 % | +11.15 % |

`make replica-300` on the extracted core read 10.2 % (tt), 11.8 % (ss_cold)
and 11.4 % (ff_cold) from 300 samples (doc/bias_design.md).

The review figures printed beside the rows, from the same run:

| Figure | tt | Range over corners |
|---|---|---|
| LNA current (sparam) | 2.97 mA | 2.96 to 2.99 mA |
| S22 at 2.44 GHz | -15.2 dB | -15.2 to -6.3 dB |
| Trigger time constant (ramp) | 0.434 us | 0.327 to 0.560 us |
| VDD at the clamp gate's ramp peak | 0.63 V | 0.47 to 0.84 V |
| Diode drop at +0.5 A, Rdp included (tlp) | 1.74 V | 1.62 to 1.87 V |
| Clamp drop at +0.5 A (tlp) | 1.16 V | 1.05 to 1.23 V |

The trigger time constant at ss_hot (0.560 us) is just above the plan's
0.55 us, and the ramp row still holds there with 0.074 V. The clamp stays on
at least 447 ns under a 1 us pulse of +0.5 A at every corner (`make
long-pulse` on the extracted core, doc/esd_sizing.md).

Open items are listed in signoff/pending, which CI prints. They are the pad
capacitance row, the model and its row, the test-mode decoder with its bench
and flow rows, the level with the decoder, the planted faults that come with
those parts, the production test procedure and the datasheet. The crossing
runs (doc/crossings.md) were repeated on the extracted core, and every row of
the specification holds there.

## Running it

The project needs these tools on the PATH: `signoff`, the sign-off command,
which judges every row, ngspice 45, Magic, Netgen and KLayout, with the
SKY130 PDK under `$PDK_ROOT` (sky130A). The Python packages are listed in
requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest, gdstk), and
both commands below install them first. Only a `signoff run` whose last line
is `SIGNOFF PASS` is signed off. While rows stand in signoff/pending its last
line is `SIGNOFF OPEN`.

The whole input at typical, with one table of every row at tt:

    make typical

The tests, which are what CI runs (unit tests of the measurements, the core
layout from its script, then both configurations whole at every corner):

    make check

`make bench-NAME CORNER=ss_hot` runs one bench at one corner, `make layout`
writes build/gds/umbgate_core.gds and prints its series resistances, and
`make tables` writes the gm/ID tables in tables/. `.ci/run` installs what it
uses, runs `make check` and prints signoff/pending.

Runs outside CI, recorded in doc/: `make crossings` (doc/crossings.md),
`make replica-300` (doc/bias_design.md), `make long-pulse`
(doc/esd_sizing.md) and `make layout-png` (doc/umbgate_core_layout.png).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and umbgate_analog, the level above |
| benches/ | ngspice decks, one a figure group |
| umbgate/ | measurements the benches call after ngspice, and the gm/ID script |
| tables/ | gm/ID tables written by `make tables` |
| signoff/ | the two configurations (umbgate, kind models, and umbgate_core, kind analog), the locked limits and the pending list |
| layout/ | the gdstk script of the core and the script of its picture |
| runs/ | configurations for runs outside CI: crossing corners and the long pulse |
| tests/ | unit tests, their decks in tests/cases, planted faults in tests/faults |
| doc/ | design notes, the design review and one note for each design failure |
