# Retune with the load tank below the band

The first retune for the receive margin took Ld 3.6 nH, C1 plates of 19 um,
C2 plates of 26 um and Lg 7.5 nH, a set that held at every corner on the
earlier ladders. On the redrawn core it lost gain instead of gaining it:

| Corner | S21 at 2.44 GHz | Least S21, 2.40 to 2.48 GHz | Peak of S21 |
|---|---|---|---|
| tt | 12.06 dB | 11.51 dB | 2.30 GHz or below |
| ss_hot | 9.39 dB | 8.81 dB | 2.30 GHz or below |
| ff_cold | 14.63 dB | 14.25 dB | 2.32 GHz |

These are AC and .noise runs of the sign-off decks of the sparam and noise
benches, copied with the coil parameters and the divider plates changed, on
the capacitance-only extraction of revision b8a2fa9. The tuning before it
(Ld 3 nH, C1 22.2 um, C2 28.6 um, Lg 8 nH) read 11.60 dB at ss_hot in the
same runs.

Cause: the gain's peak is set by the load tank, not by the input. At 3.6 nH
the tank wants about 1.18 pF in all at 2.44 GHz, and the plates of that set
with M2's extracted drain come to more, so the tank resonated near 2.3 GHz at
every corner. The high MIM corner (11.5 % more capacitance) pulls it lower
still at ss_hot. One micron of C1 plate moved the peak by about 70 MHz.

Fix: the divider was re-centred from sweeps of the same copied decks at all
five corners, with the peak placed between the high and low MIM corners
(2.35 GHz at ss_hot and 2.57 GHz at ff_cold). Ld went to 3.9 nH, which gave
0.3 to 0.5 dB more than 3.6 nH at each corner in those sweeps, with C1 plates of 17.75 um, C2
plates of 25 um and Lg 7.75 nH. The sparam bench then read 13.46 dB at
2.44 GHz and 13.09 dB over the band at ss_hot, the worst corner.
