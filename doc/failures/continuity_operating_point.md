# Continuity bench without an operating point

The first continuity deck forced 100 uA into the pad of the unpowered die with
VDD, IREF, TEST and the mode pins each held at 0 V by an ideal source. The
operating point failed at tt (gmin and source stepping both gave up, and the
transient start stopped on `vtest#branch`). A transient that ramped the pad
current in from zero instead ran for more than ten minutes at tt without
reaching the end of its 2 us, and was stopped.

Cause: with every supply at 0 V the extracted core holds many nodes joined
only through devices that are off, and the ideal sources on TEST and IREF left
the Newton iteration with branch currents it could not settle.

Fix: each pin other than the pad goes to ground through a driver resistance
(0.5 ohm on VDD, 1 kohm on the others), as a tester's drivers do. The plain
operating point then converges in seconds at tt and ff_hot, and the pad
voltage is read from it for each direction of the current.
