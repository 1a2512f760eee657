# umbgate

umbgate is the 2.4 GHz receive input of a Bluetooth Low Energy
microcontroller on SKY130 (sky130A, sky130_fd_pr devices). It holds the RF
pad, its ESD protection, an inductively degenerated cascode LNA, the LNA's
bias mirror with a 1:20 replica of the input device, and a test mux, designed
as one block because the pad capacitance costs more noise figure than the
amplifier does. A test-mode decoder, entered by a keyed word on a serial pin,
selects the replica current to TEST or the LNA off with the pad free, so a
tester with no RF instrument screens each die through the supply current, the
replica current and the leakage with the LNA off. The datasheet is
doc/datasheet.md and the production test procedure doc/test_procedure.md.

The protection is an externally triggered clamp: an RC detector with a
low-Vt sensor that fires on VDD running ahead of its RC node, a hold timer and
a chain of inverters decide when a wide nfet_01v8 rail clamp conducts. A
positive pulse on the pad flows through the p+/n-well diodes into VDD and
through the clamp to VSS, a negative one from VSS through the n+/p-well
diodes. The blocks inside the dashed box are drawn as one core, umbgate_core,
by layout/umbgate_core.py; the coils, the DC block, the divider and the test
mux stay schematic in the level above.

```
 chip VDD ----+---------------------------+--------------------- Ld 3.9 nH (Q 8) --+
              | 0.15 ohm                   |                                        |
  +- - - - - -|- - - - - - - - - umbgate_core (drawn) - - - - - - - - - - - - - - -|- - +
  |        VDD_ESD                        VDD                                      DRAIN |
  |           |                            |                                        |    |
  |          Dp  28 stripes      rail_trigger -> rail_clamp, supply_decap       M2 (CASG)|
  |           |                            |                                        |    |
  |         PAD_P         Dn 21 stripes   VSS ---- every body, ties, Dn, clamp   cascode |
  |           |            |                                                        |    |
  |           |          PAD_N                                               GATE - M1   |
  |           |            |                bias_mirror: Md, Mdc, VCAS,            |     |
  |           |            |                replica Mr, Mrc -> TEST             SOURCE   |
  +- - - - - -|- - - - - - | - - - - - - - - - - - - - - - - - - - - - - - - - - -|- - - +
           2.0 ohm      4.35 ohm      VSS -- 0.1 ohm -- chip VSS        Ls 0.5 nH to core VSS
              +---- PAD ---+-- Lg 7.75 nH -- Cdc -- Rgate 1 ohm -- GATE
                     |
             50 ohm source, 35 fF pad metal          C1, C2 divider from DRAIN -- RFOUT (50 ohm)

   IREF, VCAS, BIASSW, MRG, CASG <-> test_mux <-- REPLICA_EN, LNA_OFF <-- test_decoder <-- CLK, RST_N, TDI
```

## Results

The figures below come from the whole sign-off run in a fresh clone with an
empty HOME (`.ci/run`, which runs `make check`) of revision e92777f (later
revisions change documents only), with the core extracted from its layout
(capacitance only, Magic) and the coils, the DC block, the divider and the
test mux on the schematic. signoff prints these rows as "met on the
schematic" because those cells are not drawn. A row's worst figure is over
the five corners (tt, ss_cold, ss_hot, ff_hot, ff_cold) unless the row names
fewer. The run ended `SIGNOFF PASS` for umbgate_core and `SIGNOFF OPEN` for
umbgate, whose two missed rows are listed in signoff/pending, and its last
stages printed no error. It took 5110 s on 8 cores: 280 s of unit tests and
4828 s for both sign-off configurations, of which the umbgate rows took
3556 s and its faults 1139 s. That is well over the plan's 30 minutes. The
testmode bench took 19 to 28 minutes a corner (28 at ff_cold, against its
50-minute time-out), and the powered pulse bench, now run on to 3.13 us in
both polarities, 16 minutes at ff_cold; the testmode bench is the one to split
before CI time is trimmed.

| Row | Limit | Worst | Corner | Status | Source |
|---|---|---|---|---|---|
| nf | at most 5.0 dB | 3.04 dB | ss_hot | met | extracted |
| s21 | at least 11 dB | 13.43 dB | ss_hot | met | extracted |
| s11 | at most -7 dB | -13.38 dB | ff_hot | met | extracted |
| s11_10db (stretch) | at most -10 dB | -13.38 dB | ff_hot | met | extracted |
| stability_k | at least 1 | 3.42 at 4.24 GHz | ff_cold | met | extracted |
| stability_delta | at most 1 | 0.9938 | ss_hot | met | extracted |
| iip3 (stretch) | at least -10 dBm | -1.40 dBm | tt only | met | extracted |
| function_tt | at least 11 dB | 14.52 dB | tt only | met | extracted |
| function | at least 11 dB | 13.37 dB | ss_hot | met | extracted |
| power | at most 12 mW | 5.76 mW | tt only | met | extracted |
| esd_positive | at most 3.6 V | 3.39 V | ss_cold | met | extracted, level estimates at the high corner |
| esd_negative | at most 3.6 V | 3.26 V | ss_cold | met | extracted, level estimates at the high corner |
| false_trigger | at most 0.3 V | 0.015 V | ss_hot | met | extracted |
| clamp_leakage | at most 1 uA | 0.545 uA | ff_hot | met | extracted |
| replica | within +/-15 % | 12.15 % | ss_cold, 3 sigma of 30 samples | met | extracted |
| model_nf | within +/-0.5 dB | 0.0053 dB | ss_hot | met | model against extracted |
| logic_bench | at most 0 | 0 failures | tt only | met | Icarus, RTL |
| logic_reset | at most 0 | 0 unknown | tt only | met | Icarus, RTL |
| logic_setup | at least 0 ns | 10.27 ns | slow and fast libraries | met | routed decoder |
| logic_hold | at least 0 ns | 0.109 ns | slow and fast libraries | met | routed decoder |
| logic_route | at most 0 | 0 | | met | routed decoder |
| s21_margin (own) | at least 12.5 dB | 13.43 dB | ss_hot | met | extracted |
| s21_band (own) | at least 12.0 dB | 13.06 dB | ss_hot | met | extracted |
| model_noise (own) | at most 5.0 dB | 3.05 dB | ss_hot | met | model |
| model_s21 (own) | at least 11 dB | 13.32 dB | ss_hot | met | model |
| model_s11 (own) | at most -7 dB | -13.52 dB | ff_hot | met | model |
| tlp_drive_positive (own) | at least 0.5 A | 0.509 A | ss_cold | met | extracted |
| tlp_drive_negative (own) | at least 0.5 A | 0.511 A | ss_cold | met | extracted |
| esd_powered_positive (own) | at most 3.6 V | 4.17 V | ff_cold | missed at every corner (3.61 V at best), listed in signoff/pending | extracted |
| esd_powered_negative (own) | at most 3.6 V | 3.26 V | ff_cold | met | extracted |
| tlp_powered_drive_positive (own) | at least 0.5 A | 0.508 A | ss_cold | met | extracted |
| tlp_powered_drive_negative (own) | at least 0.5 A | 0.511 A | ss_cold | met | extracted |
| testmode_modes (own) | at most 0 | 0 | every corner | met | extracted, decoder as transistors |
| testmode_replica (own) | within +/-15 % | +1.61 % | ss_cold | met | extracted, decoder as transistors |
| testmode_lna_off (own) | at most 500 uA | 234.2 uA | ff_hot | met | extracted, decoder as transistors |
| testmode_off_leakage (own) | at most 1 uA | 0.632 uA | ff_hot | met | extracted, decoder as transistors |
| testmode_pad_leakage (own) | within +/-100 nA | +0.91 nA | ff_hot | met | extracted, decoder as transistors |
| testmode_lna_back (own) | 2.7 to 3.3 mA | 2.945 mA | ss_cold | met | extracted, decoder as transistors |
| pad_capacitance (own) | at most 250 fF | 700 fF | ss_hot | missed, listed in signoff/pending | extracted |
| powerup_supply (own) | at least 95 % | 99.86 % | ss_hot | met | extracted |
| powerup_clamp_off (own) | at most 0.3 V | 4.9 nV | ff_hot | met | extracted |
| pulse_release_supply_positive (own) | at least 95 % | 95.79 % | ss_cold | met | extracted |
| pulse_release_supply_negative (own) | at least 95 % | 96.71 % | ss_cold | met | extracted |
| pulse_release_clamp_off_positive, _negative (own) | at most 0.3 V | 0.68 mV | ss_cold | met | extracted |
| false_trigger, core alone (umbgate_core) | at most 0.3 V | 0.015 V | ss_hot | met | extracted |

Every row above is from that one run, read from its table of rows
(build/signoff/umbgate/spec/table.md) and rounded. The clean-clone run before it, of
495b8d6, ended SIGNOFF FAIL: besides the rows of signoff/pending, four
testmode rows missed at ff_hot (mode_errors 4, the decoder never entering
LNA-off). The solver had crossed a falling clock edge in steps of up to
170 ps and set the flops whose D input was 1; the generator now draws that
edge in four pieces too (doc/failures/decoder_clock_edge_step.md).

The pulse rows are judged at a true 0.5 A (the drive rows hold the plateau
current) with the level's diode and rail estimates (Rdp 2.0, Rdn 4.35,
Rbus_vdd 0.15, Rbus_vss 0.1 ohm) at or above the core's RC extraction at the
kit's high-resistance corner. tests/test_protection_estimates.py extracts
the core that way in CI and fails if an estimate falls below its figure
(doc/esd_sizing.md).

Three planted faults in signoff/umbgate.toml are caught: Mrc's gate on VDD
(schematic and layout) by the replica row (25.9 % at ff_cold), the cascode
bypass plates drawn 3 by 3 um by the model's S21 row (8.69 to 10.86 dB over
the five corners), and a decoder whose count of new bits is not restarted by
a match by the decoder bench (484 failures). signoff/umbgate_core.toml
passed whole (`SIGNOFF PASS`): zero errors in KLayout's and Magic's DRC, LVS
matched (151 devices, 14 ports, as the LVS report counts them), its ramp row
at five corners, and the layout fault, which leaves out the via3 array
between the mirror's VSS trunk and its met3 pillar, caught by LVS. The core
is 34,556 um2 (262.5 by 131.6 um).

![Core layout](doc/umbgate_core_layout.png)

The receive path is tuned around the pad as the protection needs it: Ld
3.9 nH (Q 8), Lg 7.75 nH, and divider plates of 17.75 and 25 um, all at the
same 3 mA. S21 at ss_hot has 2.4 dB over the specification's 11 dB, and the
own rows s21_margin (12.5 dB at 2.44 GHz) and s21_band (12.0 dB over 2.40 to
2.48 GHz) hold that margin at every corner for the coils' tolerance and the
transmit/receive switch to come (doc/lna_design.md). The model's bias window
is now 1.84 to 4.94 mA, where it was 2.75 to 4.94 mA (doc/model.md). The
replica's 3 sigma (12.1 % at ss_cold) on either side of 3 mA then stays
inside it, so the replica alone can prove the LNA bias (P1 and H4 in
doc/design_review.rst). The test procedure and its limits have not yet been
rederived from the new window. The pad capacitance misses the
project's own 250 fF budget (699 fF at ss_hot), because the diode ladders are
drawn with twice the stripes and strapped wiring so that the pulse rows hold
with honest resistances (doc/esd_sizing.md). NF, S21 and S11 are met with it.

The mirror's ground, Md's and Mr's sources, returns to the core's VSS port
through a met4 trunk and the MIM field's met3 (0.666 ohm by the layout
script's own count), and M1, Md and Mr are drawn as identical islands of 8
fingers (doc/layout.md). On the core extracted with resistance the replica
now reads +1.65 % at tt and +1.73 % at ss_hot, where it read -17.65 % with
the ground through the guard ring's met1 (doc/bias_design.md).

Every firing of the clamp ends. A supply brought up in 1 us, a brown-out
to 0.3 V and a powered pulse each fire it once or twice, and it lets go with
VDD back at its supply, because the RC node is tied to VDD across each
release (doc/esd_sizing.md, "Release" and "Supply events"). The clamp does
not fire soon enough with the supply up: with VDD held at its corner supply
through 10 ohm, +0.5 A takes the pad to 3.61 to 4.17 V, so the own powered
row is met at no corner and is listed in signoff/pending after four
recorded attempts (doc/failures/powered_pulse_*.md). The unpowered pulse
rows of the specification are met with the bench's 10 ns rise and nothing on
VDD but the block's own decap (doc/datasheet.md, "Protection").

The model (umbgate/model.py, doc/model.md) takes every parameter from block
runs at the corner being judged: M1 and M2 fitted from AC and .noise runs at
several terminations, the diodes at their operating bias, the MIMs, and the
extracted wiring. Its NF is within 0.007 dB of the transistor .noise at every
corner. The decoder (rtl/test_decoder.sv, doc/decoder.md) passes 55,613
checks of its self-checking bench and goes through the stock sky130hd flow
with no route violation. In the test-mode level (circuits/umbgate.sp) the
synthesised decoder runs as kit cells in transistors with the extracted core,
entered word by word through 50 ohm drivers at every corner.

Runs outside CI, recorded in doc/, on the present layout and tuning: `make
rc-check` reran the replica, noise, sparam and tlp benches on the core
extracted with resistance (revision daa9966: replica +1.65 % and +1.73 %,
NF 3.22 dB, S21 13.31 dB and least S21 in the band 12.94 dB at ss_hot,
pulse rows +2.99 V and -2.88 V worst at ss_cold; doc/layout.md), `make replica-300` at ss_cold alone
(12.09 % from 300 samples, doc/bias_design.md), `make model-sweep`
(doc/model.md) and `make datasheet-plots` (doc/datasheet.md). Runs on earlier layouts, not rerun since: `make long-pulse`
held the clamp on through the whole 1 us pulse of +0.5 A at every corner,
with the pad under 3.6 V for at least 522.9 ns (ff_cold), on the redrawn
ladders with the earlier LNA layout (doc/esd_sizing.md); `make replica-300`
at tt and ff_cold (10.2 % and 11.4 %), `make crossings`
(doc/crossings.md), and `make test-limits` (doc/test_limits.md) ran on the first layout (14 Dp and 10 Dn
stripes, a 3000 um clamp, the first trigger).

Open items are listed in signoff/pending, which CI prints: the project's own
pad capacitance row, the own powered positive pulse row, and the
transmit/receive switch, which is not built yet.

## Running it

The project needs these tools on the PATH: `signoff`, the sign-off command,
which judges every row, ngspice 45, Magic, Netgen, KLayout, Icarus Verilog
(iverilog, vvp), Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts
under `$FLOW_HOME`, with the SKY130 PDK under `$PDK_ROOT` (sky130A). The Python packages are listed in
requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest, gdstk), and
both commands below install them first. Only a `signoff run` whose last line
is `SIGNOFF PASS` is signed off. While rows stand in signoff/pending its last
line is `SIGNOFF OPEN`.

The whole input at typical, with one table of every row at tt:

    make typical

The tests, which are what CI runs (unit tests of the measurements, the model
and the converter, the core layout from its script and the decoder netlist,
then both configurations whole at every corner):

    make check

`make bench-NAME CORNER=ss_hot` runs one bench at one corner, `make layout`
writes build/gds/umbgate_core.gds and prints its series resistances, and
`make tables` writes the gm/ID tables in tables/. `.ci/run` installs what it
uses, runs `make check` and prints signoff/pending.

One unit test is a listed miss, marked xfail so that it does not fail CI:
tests/test_testmode_stimulus.py expects TDI to change only on CLK's falling
edges, but the two words that follow a clock stop set their first bit with
CLK held low, half a period before the first rising edge. The case beside it
checks that timing against the rising edges.

`make decoder-netlist` synthesises the decoder into kit cells and converts
it to SPICE in build/decoder/. `python3 rtl/tb/run_bench.py` and
`python3 flow/run_flow.py` run the decoder bench and its flow by hand.

Runs outside CI, recorded in doc/: `make rc-check` (the short benches on
the core extracted with resistance; an operating point takes about a minute
on that netlist, a pulse or an S-parameter sweep about an hour a corner;
doc/layout.md and doc/esd_sizing.md), `make crossings` (doc/crossings.md),
`make replica-300` (doc/bias_design.md), `make long-pulse` and `make
supply-events` (doc/esd_sizing.md), `make layout-png` (doc/umbgate_core_layout.png),
`make model-sweep` (doc/model.md and its plots), `make test-limits`
(doc/test_limits.md, after the two before it) and `make datasheet-plots`
(the datasheet's curves).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, umbgate_analog, the level above, and umbgate, the level with the decoder |
| rtl/ | the test-mode decoder and its self-checking bench |
| flow/ | the decoder's stock OpenROAD flow, its timing script, and the Yosys script for the SPICE level |
| benches/ | ngspice decks, one a figure group |
| umbgate/ | measurements the benches call after ngspice, the model and its bench, the cell converter, the gm/ID script, the test-limit and plot scripts |
| tables/ | gm/ID tables written by `make tables` |
| signoff/ | the two configurations (umbgate, kind models, and umbgate_core, kind analog), the locked limits and the pending list |
| layout/ | the gdstk script of the core and the script of its picture |
| runs/ | configurations for runs outside CI: the RC check, crossing corners, the long pulse, the model sweep and the test limits |
| tests/ | unit tests, their decks in tests/cases, planted faults in tests/faults |
| doc/ | design notes, the design review and one note for each design failure |
