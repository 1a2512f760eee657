# Terminal noise fit missed its runs by 6 %

The first fit of the 3 by 3 noise correlation left residuals of up to 6 %
and a matrix with a negative eigenvalue. Its Y came from the same deck with
the terminations set to 1 micro-ohm, 1 fH and a 1 F DC block, and the gate
admittance from that run differed by 0.5 % from the one read back from a
termination of 5 + j150 ohm, at the same operating point.

Cause: admittances of 1e6 to 1e10 S beside the devices' millisiemens leave
ngspice's AC solution with only a few good digits. Near the gate's series
resonance the error grew to several per cent in the drain current.

Fix: Y is read from a copy of the device with a voltage source on each
terminal, the grounded-source runs use a copy whose source sits on its DC
source, and the branches use a 10 nF block and at least 1 pH, with their exact
impedances in the fit. The fits now close to within 1e-5 at every corner.
