# Model S21 read 0.5 dB high

The first model read S21 at 13.69 dB at tt against 13.20 dB from the
transistor run of the whole input, and the node voltages from the cascode
node on were 5 to 8 % high.

Two causes, each found with copies of the whole-input deck:

- Magic puts the shared source and cascode diffusion of M1 and M2 on dummy
  fingers with every terminal on one net (`as=60.32` on SOURCE, `as=76.56`
  on the cascode node). The M1 and M2 block runs took only the fingers with a
  gate on GATE or CASG, so about 140 fF of junction on the cascode node and a
  similar amount on the source were missing.
- The noise bench feeds VDD through 0.5 ohm, across the core decap. Ld's
  signal current returns through it, which adds about 0.48 ohm to Ld's
  5.75 ohm. With the feed shorted in a copy of the deck the transistor S21 rose
  by 0.30 dB.

Fix: the block runs take every nfet whose terminals all lie on a stage's
nets, dummies included, and the model puts the feed, the core decap (from the
MIM run and the extracted VDD to VSS wiring) and the VSS rail in series with
Ld. S21 now reads 0.05 to 0.06 dB low at every corner.
