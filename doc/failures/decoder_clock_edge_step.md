# Decoder flops lost their state on coarse steps

The testmode bench runs the synthesised decoder as transistors. Its first
full run at tt on the extracted core never loaded the LNA-off word and printed
`mode_errors = 4`. To find why, the deck was rerun with the shift register and
the sample counter saved, and compared with the RTL at each of the 71 clock
edges. Every wrong word came from a flop whose output the solver moved through
a clock edge in one coarse step.

- The rising clock edge at 801.25 ns, drawn as one 1 ns piece, was crossed
  in one step from 801.35 to 802.15 ns. word_0 fell towards its new 0 and
  returned to 1.8 V, and the register read 0x3bf1f with the counter at 3,
  against 0x12e1a and 1. This rerun left out signoff's compatibility mode
  (`ngbehavior=hsa`) and loaded the LNA-off word, so the failure moved with
  the mode.
- With the rising edge in four pieces, the deck in signoff's mode lost word_1
  on the falling edge at 3535.6 ns, crossed in steps of 250 to 320 ps. The
  normal word never loaded, so the bench printed `mode_errors = 1` and
  `ilna_ma = 0`. Without the compatibility mode the same deck was correct.

Neither flop sees a timing hazard at those edges, and both runs used the
trapezoidal rule.

Fix: the bench runs with Gear integration, and the generator draws each rising
clock edge in four pieces so that the solver takes a point at least every
250 ps through it. At tt, in signoff's mode, this read the whole sequence with
no mismatch at any edge in 5834 time points. The trapezoidal rule with
`trtol=1` was also correct but took 9962 points. Gear with one-piece edges
took 4778 points and no less time.

## A falling edge at ff_hot

The clean-clone CI run of 495b8d6, on the extracted core with the trigger's
third pass, printed `mode_errors = 4` at ff_hot: the decoder never entered
LNA-off, and REPLICA_EN stayed high until the normal word. The schematic run
at the same corner was correct. Its deck was rerun with the flops saved and
compared with the RTL at each of the 71 rising edges (a scratch script that
steps the RTL's equations). The first mismatch came on the falling edge at
1432.5 ns, where the RTL changes nothing: every flop at 0 whose D input was 1
(word_0, word_2, word_5, word_7, fresh_2 and others) went to 1 within one step
of 168 ps (1432.82 to 1432.98 ns), and the register read 0xf8f7 against
0x6852. Flops at 1 whose D was 0 kept their level. The edge was drawn as one
1 ns piece and crossed in steps of 100 to 170 ps.

The same deck, cut at 1440 ns, was rerun with one change at a time:

| change | time points | register at 1440 ns |
|---|---|---|
| none | 2423 | 0xf8f7, wrong |
| falling edges in four pieces | 3217 | 0x6852 |
| falling edges in twenty pieces | 5638 | 0x6852 |
| `reltol=1e-4` | 5788 | 0x6852 |
| `trtol=1` | 5143 | 0x6852 |
| without `ngbehavior=hsa` | 2409 | 0x6852 |
| maximum step 50 ps over the whole run | 29904 | 0x6852 |

Every change that tightens the steps through the edge, or leaves out
signoff's compatibility mode, keeps the register, and the run with a 50 ps
step throughout reads what the RTL reads. So this is the solver
again, not a hold hazard of the cell. The kit's netlist of the flop gives its
transistors no drain or source areas, so its latch nodes carry only gate and
overlap capacitance; that is read from the netlist, and was not shown to be
the cause.

Fix: the generator draws the falling clock edges in four pieces as well. The
cheapest of the changes, it added 33 % of time points in the cut deck.
`signoff sim signoff/umbgate.toml testmode` on the extracted core then met
every testmode row at the five corners, and a rerun of the ff_hot deck with
the flops saved matched the RTL at all 71 edges.
