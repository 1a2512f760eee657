# Model NF read 0.24 dB low with four noise parameters

With M1 and M2 each carried by Fmin, Rn and Yopt fitted in the common-source
frame (source and bulk on ground), the model read NF at 2.22 dB at tt against
2.46 dB from the transistor run. The device contributions of a copy of that
run, with the supply feed shorted, put M1 at 0.41 of F - 1 where the model
had 0.32.

Cause: the four parameters hold the gate and drain noise currents only, and
the model sent the source current back as their negative sum. The kit's nfet
has a body resistor network (`rbodymod = 1`). With every terminal of the
extracted M1 on a DC source, the short-circuit noise currents read
0.15 pA/sqrt(Hz) at the gate, 34.9 pA/sqrt(Hz) at the drain and source, and
1.6 pA/sqrt(Hz) at the bulk. Once Ls lets the source move against the bulk,
that share matters. M1 alone with a noiseless source return of 0.5 nH and
0.71 ohm, the extracted gate-to-source wiring and a source of 57 + j92 ohm
read F - 1 = 0.287 in ngspice against 0.262 from the four parameters.

Fix: the block runs add seven runs with a termination on the source as well,
and the bench fits the full 3 by 3 correlation of the gate, drain and source
noise currents against the bulk. The four parameters are still fitted by
Lane's form from the grounded-source runs and must agree with the matrix.
nf_error_db is now 0.003 to 0.006 dB at the five corners.
