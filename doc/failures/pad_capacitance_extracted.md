# Pad capacitance over budget on the extracted core

The pad diodes were re-sized by contact count for the pulse rows, and their
wiring then added more capacitance than the pad budget of 250 fF leaves room
for. Each figure is the noise bench's `pad_cap_ff` (diodes, pad metal and
wiring outside the gate path).

| Attempt | Change | pad_cap_ff |
|---|---|---|
| 1 | 16 Dp and 12 Dn stripes of 20 x 0.25 um, schematic | 245 fF at ss_hot |
| 2 | 14 and 10 stripes, drawn with met1 and met2 along every stripe and met3 and met4 fingers across both nets | 520 fF at tt, extracted |
| 3 | li and met1 only along the pad stripes, buses at the stripe ends, tie straps on met3 | 373 fF at tt, 340 fF at ff_cold, extracted |

The commands were `signoff sim signoff/umbgate.toml noise --corner CORNER`,
on the schematic for the first and on the extracted core for the others.

Cause: the contacts and the well gap set the diodes' series resistance, so
each stripe must sit 0.27 um from a tie stripe of the other net, with licons
and li on both. That li alone faces the ties' li 0.35 um away over every
stripe, about 50 fF for both groups by the kit's sidewall figure, and the tie
via stacks add about 24 fF more on Dp. Fewer stripes would raise Rdp and Rdn
above what the pulse rows allow (3.28 V and 3.11 V at ss_cold now, against
3.6 V).

Not fixed. The project's own row pad_capacitance stays listed in
signoff/pending with its figure. NF (2.46 dB at tt) and S11 (-10.8 dB at
ff_hot), the specification's rows that the budget protects, are met on the
extracted core.
