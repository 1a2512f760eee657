# Test-mode decoder

The test-mode decoder (rtl/test_decoder.sv) sets the two mode pins of the test
mux from a keyed serial word on TDI. It is a small synchronous block of 31
flops clocked by the tester's CLK. TDI passes a two-flop synchroniser into an
18-bit shift register, and when the top 16 bits hold the key the low two bits
load the mode. RST_N clears every flop and is released through a two-flop
reset synchroniser.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | 32 MHz clock (31.25 ns), supplied by the tester |
| RST_N | in | Active-low reset, asynchronous assert, released through two flops |
| TDI | in | Serial word, one bit per CLK cycle. The tester changes it on CLK's falling edge |
| REPLICA_EN | out | Replica mode, registered |
| LNA_OFF | out | LNA off, registered |

## Protocol

A word is 18 bits, sent one bit per CLK cycle. The key 0xA5C3 comes first,
from its most significant bit down, and the two mode bits follow. The first
bit sent ends at the top of the shift register.

| Mode bits | REPLICA_EN | LNA_OFF | Mode |
|---|---|---|---|
| 00 | 0 | 0 | normal |
| 01 | 1 | 0 | replica |
| 10 | 0 | 1 | LNA off |
| 11 | 0 | 0 | normal |

A mode holds until the next valid word or a reset, and the two outputs are
never high together. The timing rules that the tester must follow are:

- After RST_N rises, the first bit that counts is the one sampled at the third
  rising edge of CLK. The tester therefore leaves two idle cycles after the
  release before the first bit.
- The outputs change at the third rising edge after the one that samples the
  last mode bit, behind the two synchroniser stages and the output register.
- A match counts only when all 18 bits have entered since reset or since the
  last match. Words may follow each other without a gap, but no bit of one word
  can complete the next.
- TDI must change every cycle. A word sent at a lower bit rate, each bit held
  for several cycles, never matches and leaves the mode as it was.

Note that with this key the cleared synchroniser stages could not complete a
match in any case, because they hold 0 and the key begins with 1. The bench
therefore cannot tell the synchroniser's valid flags from their absence. We
keep them so that a different key stays safe.

## Verification

The self-checking bench (rtl/tb/test_decoder_tb.sv) runs in Icarus Verilog
against a cycle model of the protocol, written from the rules above rather
than from the RTL. The model keeps a queue of samples in the synchroniser and a
queue of fresh samples, and both outputs are compared with it after every
falling edge. At the end of each case the mode is also checked against the
value the case was written to reach, which catches a model that shares a slip
with the RTL. TDI and RST_N change on the falling edge, as on the tester, and
every seed is fixed.

| Case | What it sends |
|---|---|
| unknown_after_reset | Reset from Icarus's all-X start, then random bits |
| reset_release | A word after 0 to 3 idle cycles following the release |
| modes | Each of the four modes in turn, each over a different earlier mode |
| wrong_key | The key with each of its 16 bits inverted |
| key_one_bit_short | 17 bits after a reset, and 17 bits right after a match whose last bit completes the key |
| key_split_by_reset | A word split by a reset with the clock stopped, in the low and the high phase |
| power_up_random | 16 power-ups with seeded random values in every flop, then a reset and a word |
| slow_tdi | Words with each bit held for 2, 3 and 4 cycles |
| back_to_back | Six words without a gap |
| random | 3,000 seeded segments of random bits, words, near misses, short and slow words, and resets |

The random case must load each mode at least 20 times, or it counts as a
failure. The bench runner also counts the design's flop bits with Yosys and
fails unless the power-up case deposits into all of them. The unknown count
covers every check after the first reset.

    python3 rtl/tb/run_bench.py

The runner prints `failures` and `unknown_after_reset`, and it exits non-zero
if compilation or simulation fails or a summary line is missing. The run read
0 failures and 0 unknown outputs in 55,613 checks, and took 2 s. The random
case loaded the four modes 201, 186, 184 and 202 times.

The planted fault (tests/faults/decoder_count_not_restarted.patch) leaves the
count of fresh samples full after a match. Applied to a copy of the project,
it gave 484 failures, in the key_one_bit_short, key_split_by_reset and random
cases.

## Implementation

The decoder goes through the stock OpenROAD-flow-scripts sky130hd platform
with flow/config.mk and flow/test_decoder.sdc. The flow repairs timing at the
slow and fast libraries together, with a hold margin of 0.05 ns. Its timing
repair after the clock tree runs in flow/post_cts.tcl, once the SDC has been
read again with the tree in place. conb_1 tie cells get one site of padding on
each side at every legalisation. No lpflow cells are used.

| Constraint | Value |
|---|---|
| CLK period | 31.25 ns |
| Clock uncertainty | 0.25 ns setup, 0.05 ns hold |
| TDI and RST_N input delay | 1 to 5 ns after CLK falls |
| REPLICA_EN and LNA_OFF output delay | 0 to 10 ns after CLK rises |
| Output load | 50 fF |
| Derate | 0.95 early, 1.05 late |

flow/run_flow.py runs the flow in the signoff run folder, or in
build/decoder_flow outside signoff, then times the routed design with its extracted SPEF in
one OpenROAD session for each library. It fails if a figure can't be read, if
a driver with a load has no parasitics, on a slew, capacitance or fanout
violation, or on any warning from `check_setup`.

    python3 flow/run_flow.py

| Library | Setup slack | Hold slack |
|---|---|---|
| ss_n40C_1v60 | 10.269 ns | 0.206 ns |
| ff_n40C_1v95 | 10.409 ns | 0.109 ns |

The worst setup path is TDI into the synchroniser's first flop, which has half
a cycle. The worst register-to-register setup slack is 26.2 ns. The worst hold
figure at both libraries is the removal check from the internal reset to the
shift register. The detailed router reported 0 violations. The cells cover
1,554 um2, 45 % of a 60 by 60 um core on a 70 by 70 um die. The flow and both
timing runs took 55 s on 2 cores.

We chose the slow and fast libraries by timing the same routed design at each
of the kit's candidates. ss_n40C_1v60 gave 0.06 ns less setup slack than
ss_100C_1v60, and ff_n40C_1v95 gave 0.018 ns less hold slack than
ff_100C_1v95.
