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

Every figure below is from the whole sign-off run of this revision
(`signoff run signoff/umbgate.toml`, run by `make check`), simulated on the
schematic: every block is transistors and kit passives, with estimated wire
loads, and nothing is drawn or extracted yet. The specification asks for the
binding rows on an extracted layout, so none of them is signed off until the
core is drawn. A row's worst figure is over the five corners (tt, ss_cold,
ss_hot, ff_hot, ff_cold) unless the row names fewer.

| Row | Limit | Worst | Corner | Status | Source |
|---|---|---|---|---|---|
| nf | at most 5.0 dB | 2.70 dB | ss_hot | met | schematic |
| s21 | at least 11 dB | 12.71 dB | ss_hot | met | schematic |
| s11 | at most -7 dB | -11.07 dB | ff_hot | met | schematic |
| s11_10db (stretch) | at most -10 dB | -11.07 dB | ff_hot | met | schematic |
| stability_k | at least 1 | 4.93 | ff_cold | met | schematic |
| stability_delta | at most 1 | 0.9943 | ss_hot | met | schematic |
| iip3 (stretch) | at least -10 dBm | -1.71 dBm | tt only | met | schematic |
| function_tt | at least 11 dB | 14.18 dB | tt only | met | schematic |
| function | at least 11 dB | 12.70 dB | ss_hot | met | schematic |
| power | at most 12 mW | 5.77 mW | tt only | met | schematic |
| esd_positive | at most 3.6 V | 2.82 V | ss_cold | met | schematic |
| esd_negative | at most 3.6 V | 1.27 V | ss_cold | met | schematic |
| false_trigger | at most 0.3 V | 0.068 V | ss_hot | met | schematic |
| clamp_leakage | at most 1 uA | 0.041 uA | ff_hot | met | schematic |
| replica | within +/-15 % | 12.46 % | ff_cold, 3 sigma of 30 samples | met | schematic |
| model_nf | within +/-0.5 dB | none | | pending, model not built | model |
| logic_bench | at most 0 | none | | pending, decoder not built | |
| logic_reset | at most 0 | none | | pending, decoder not built | |
| logic_setup | at least 0 ns | none | | pending, decoder not built | |
| logic_hold | at least 0 ns | none | | pending, decoder not built | |
| logic_route | at most 0 | none | | pending, decoder not built | |
| pad_capacitance (own row) | at most 250 fF | 97 fF | ss_hot | met | schematic |

The greatest |delta| sits at 0.1 GHz, the bottom of the stability sweep,
where both ports are DC-blocked and reflect almost fully. K is at least 4.9
over the whole sweep.

The review figures printed beside the rows, from the same run:

| Figure | tt | Range over corners |
|---|---|---|
| LNA current (sparam, function) | 2.97 mA | 2.96 to 3.00 mA |
| S22 at 2.44 GHz | -18.6 dB | -18.6 to -7.3 dB |
| Pulse drops at +0.5 A: diode, rails, clamp | 1.20, 0.20, 1.31 V | clamp up to 1.37 V at ss_hot |
| Positive pulse peak time | 10.05 ns | 10.02 to 10.05 ns |
| VDD peak on the positive pulse | 1.54 V | 1.43 to 1.64 V |
| Trigger time constant (ramp) | 0.416 us | 0.310 to 0.539 us |
| VDD at the clamp gate's ramp peak | 0.61 V | 0.47 to 0.83 V |

Open items are listed in signoff/pending, which CI prints. They are the model
and its row, the test-mode decoder with its bench and flow rows, the level with
the decoder, the drawn core and its configuration of kind analog, the planted
faults that come with those parts, the production test procedure and the
datasheet. The crossing runs (slow and cold, fast and hot at low supply,
passives against transistors) have not been run yet.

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
