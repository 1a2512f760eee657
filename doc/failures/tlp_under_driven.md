# Pulse bench under-driving the pad

The tlp bench's open-circuit levels were 28 V and -26.5 V through its 50 ohm
line, set for a pad at 3.0 V and at -1.5 V. With the pad near 3.1 V below
ground the negative plateau carried 0.468 A and the positive 0.495 A at
ss_cold (extracted core, level estimates of that revision), so both pulse
rows were judged at less than 0.5 A. The printed currents showed it, but no
row held them.

Fix: both levels are 28.8 V, which drives at least 0.5 A into any pad below
3.8 V, above the 3.6 V limit, in either polarity. The own rows
tlp_drive_positive and tlp_drive_negative hold `ipad_pos_a` and `ipad_neg_a`
at 0.5 A or more at every corner, so a later change cannot under-drive the
pulse without a missed row. A pad above 3.8 V gets slightly less than 0.5 A,
but such a pad already misses its pulse row.
