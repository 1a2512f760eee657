# Decoder flop lost its state on a clock edge

The first testmode runs at tt ended with `mode_errors = 1` and the LNA current
near zero after the last word: LNA_OFF stayed high, so the word with mode 00
never loaded, while the replica and LNA-off words before it did.

Cause: with ngspice's default trapezoidal integration, a flop of the
transistor-level decoder lost its stored state on a falling clock edge that
the solver crossed in steps of about 300 ps, with the extracted core's slow
nodes setting the step.

Fix: the testmode deck sets `.option method=gear`. The five-corner run of the
bench after the change read `mode_errors = 0` at every corner.
