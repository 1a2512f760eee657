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
