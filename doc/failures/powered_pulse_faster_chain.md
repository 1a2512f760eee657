# Powered pulse: a faster chain did not lower the worst peak

Attempt 4 at the own powered positive row, on the trigger with Xp9 and the
15-segment timer. Each change was tried alone on the schematic at the five
corners (`signoff sim signoff/umbgate.toml tlp_powered --corner
tt,ss_cold,ss_hot,ff_hot,ff_cold --schematic`).

| Change | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| none | 3.754 | 3.959 | 3.494 | 3.579 | 4.064 |
| Xc4 0.5 pF (w 15) | 3.955 | 4.124 | 3.476 | 3.533 | 4.165 |
| Xn6 48 um, Xp8 16 um | 3.755 | 3.938 | 3.470 | 3.522 | 4.129 |
| Xp1 16 um | 3.682 | 3.923 | 3.411 | 3.467 | 4.146 |
| supply_decap doubled | 3.823 | 4.032 | stalled | 3.634 | 4.206 |

No change lowers the ff_cold peak, and a smaller Xc4 also left the clamp on
after the pulse at ff_hot (VDD at 37 %). More decap made it worse: VDD rises
more slowly, so the detector reaches its lead later, when the pulse current
and the drop across the diodes and Rdp are larger.

The bound is the detector's lead. The whole detector fires at about 0.55 V
(n1 reached 0.79 V with f still low at a 0.56 V lead in the brown-out run at
tt), set by the low-Vt PMOS threshold of about 0.45 V plus its overdrive into
60 kohm. At ff_cold VDD must therefore pass about 2.5 V before the clamp is
asked to turn on, and the diodes and Rdp add 1.2 to 1.4 V at that current,
so the pad passes 3.6 V even with a chain of no delay. A lead detector that
fires below 0.3 V would break the ramp margin (0.32 V of lead at ss_hot on
the exponential ramp), so the row stays in signoff/pending with 4.06 V
(schematic) as the best figure. None of the changes is kept.
