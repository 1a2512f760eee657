# Production test procedure

umbgate is screened on a tester with DC instruments only: a supply, current
sources, a precision measurement unit on the pad and on TEST, and a digital
channel each for CLK, RST_N and TDI. No RF figure is measured. The LNA's bias
is screened by the supply current and the replica current, the protection by
the supply and pad leakage with the LNA off, and the pad's two diodes by a
forward drop each. The limits are derived by `make test-limits` and written to
doc/test_limits.md, which names the runs behind every figure. This note gives
the sequence and the reasoning.

## Tester set-up

| Pin | Tester resource | Setting |
|---|---|---|
| VDD | supply with current measurement | 1.8 V |
| VSS | ground | |
| IREF | current source, sinking | 150 uA, or 0 where a step says so |
| TEST | measurement unit, voltage forced | 0.9 V in replica mode, otherwise 0 V |
| PAD | measurement unit | open, or forced as a step says |
| RFOUT | open | |
| CLK | digital driver | 32 MHz while a word is sent, stopped low for every current reading |
| RST_N | digital driver | low, then high |
| TDI | digital driver | changes on CLK's falling edge, static while CLK is stopped |

Every current reading is taken with CLK stopped low, RST_N high and TDI
static. The clock is stopped once the mode has taken effect, and the mode
holds while it is stopped. With the clock running, the decoder's own supply
current exceeds the step 5 limit, so a running clock fails every good die
there.

TEST, IREF, CLK, RST_N and TDI are internal pins of the microcontroller. On
a packaged part they reach the tester only through the microcontroller's own
protected pads and test logic, and only the RF pad has umbgate's protection.

## Test-mode words

The tester supplies CLK and changes TDI on CLK's falling edge, so that every
bit is half a cycle away from the sampling edge. After RST_N rises the tester
leaves two idle cycles, then sends an 18-bit word, one bit a cycle: the key
0xA5C3 from its most significant bit, then the two mode bits. The mode takes
effect at the third rising edge after the last mode bit. A word must be sent
whole after a reset or after the previous word. A bit held for several cycles
is read as several bits, so a slow TDI never matches.

| Mode bits | Mode | REPLICA_EN | LNA_OFF |
|---|---|---|---|
| 00 or 11 | normal | 0 | 0 |
| 01 | replica | 1 | 0 |
| 10 | LNA off | 0 | 1 |

## Sequence

1. **Continuity, unpowered.** Every pin but the pad is held near 0 V. Force
   +100 uA into the pad and read its voltage (one p+/n-well drop into VDD),
   then force -100 uA and read it (one n+/p-well drop from VSS). This finds an
   open bond, a missing diode group or a short. At 100 uA the diodes' series
   resistance (1.5 and 4.3 ohm) drops well under a millivolt, so the step
   cannot screen the contact count that the pulse rows rely on.
2. **Power-up and reset.** VDD at 1.8 V, IREF at 150 uA, CLK running, RST_N
   low for at least two cycles, then high.
3. **Normal mode supply current.** With both mode pins low after reset and the
   two idle cycles, stop CLK low, hold RST_N high and TDI static, and read the
   VDD current. It is the LNA current plus the mirror and VCAS branches (about
   80 uA), so it screens the LNA bias directly against the bias window. It
   finds a bias path open or shorted and a mirror far off ratio. It cannot see
   the match, the coils' Q or any other RF figure.
4. **Replica mode.** Send the key with mode 01, stop CLK low with RST_N high
   and TDI static, force TEST to 0.9 V and read the TEST current after 1 us.
   The die passes when the TEST current is within 15 % of the step 3 LNA
   current (VDD current less the nominal auxiliary current) over 20. This
   screens the mirror, the replica and the decoder's replica output, and
   proves the key was taken. The derived replica window of doc/test_limits.md
   is logged for every die and is not a bin, because its lower edge lies
   above the nominal die.
5. **LNA off, reference off.** Send the key with mode 10, stop CLK low with
   RST_N high and TDI static, set IREF to 0, wait 1 us, and read the VDD
   current. With the bias switch open, M2's gate at VSS and no reference
   current, only the clamp, the trigger, the decoder and the switches leak, so
   a leaking clamp or a damaged gate oxide shows. A die whose LNA does not
   turn off draws about 3 mA here and fails at once. Then hold the pad at 0 V
   and read the pad current, which is Dp's reverse leakage at the full supply,
   since the pad is DC-free behind Cdc.
6. **Back to normal.** Set IREF to 150 uA, send the key with mode 00, stop
   CLK low with RST_N high and TDI static, wait 10 us and read the VDD
   current again against the step 3 window. This proves the mode returns
   and the LNA bias recovers.

The testmode bench (benches/testmode.sp) runs steps 2 to 6 at every corner
through the decoder as transistors with the extracted core, and the continuity
bench (benches/continuity.sp) runs step 1.

## Limits

The limits are in doc/test_limits.md, written by `make test-limits` after
`make model-sweep` and `make replica-300`. In the committed table the
testmode figures came from a `signoff sim` run of benches/testmode.sp at the
five corners made while the bench was built, linked into build/test_limits,
and the other benches from `signoff sim runs/test_limits.toml` at the five
corners.

- The bias window comes from the model sweep (doc/model.md): the LNA currents
  at which the model's NF is at most 5 dB and its S21 at least 11 dB at every
  corner. S21 at ss_hot sets its lower edge. Its upper edge is the end of the
  sweep at about 4.95 mA, not a limit of NF or S21.
- The normal-mode supply window is the bias window plus the auxiliary
  branches, narrowed by their spread over the corners.
- The replica window is the bias window over 20, narrowed by the greatest
  mean + 3 sigma and the least mean - 3 sigma of the replica error in the
  300-sample runs at tt, ss_cold and ff_cold.
- The LNA-off supply limit is the specification's 1 uA clamp leakage plus the
  worst simulated leakage of the rest of the die. At the tester's 25 C a good
  die reads well under it. The limit is set by the hot corner, because a
  room-temperature reading cannot prove the clamp's leakage at 85 C.
- The pad leakage limit of 100 nA is a screening choice for a damaged diode,
  far above every simulated corner.
- The continuity windows are the five corners' drops widened by 0.1 V.

## The replica screen against the S21 margin

At nominal bias the replica current is about 148.5 uA, while the lower edge
of the replica window is near 154 uA (doc/test_limits.md). The S21 margin at
ss_hot is 0.4 dB, which the model puts at about 8 % of bias, and the replica's
3 sigma is about 11 %. A window that proves the bias from the replica alone
therefore lies above most good dies. Of the 900 mismatch samples of the
300-sample runs, 891 have their LNA current inside the bias window, but only
260 pass that replica window (none of them with the LNA current outside the
window), while all 900 are within 15 % of their own LNA current over 20. The
9 samples below the window are dies whose S21 at ss_hot would fall under
11 dB, a yield loss of about 1 % that the supply-current screen rejects.

The normal-mode supply current measures the LNA current to within the
auxiliary branches, whose spread over the corners is about 10 uA, so step 3
is the bias screen. Step 4 bins on the specification's replica limit taken
die by die: the TEST current must lie within 15 % of the step 3 LNA current
(supply current less the nominal auxiliary current) over 20. The derived
replica window is still computed and logged for every die. Binning on it
needs more S21 margin at ss_hot or less replica mismatch, and this is listed
as an open finding in doc/design_review.rst.
