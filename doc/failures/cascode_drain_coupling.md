# Output reflection above one on the extracted core

The first extracted core read K = -131 at tt and -300 at ff_cold above
20 GHz, where the schematic read at least 4.3. |S22| rose to 1.00003 from
about 13 GHz up, so the output port had a small negative resistance.

Copies of the extracted netlist with one wiring capacitor removed at a time
(ngspice on the sparam deck at tt) pinned it on the 30 fF from M2's drain to
its source, the cascode node: without it K was 5.44, and with it scaled to
20 fF K was 4.39. That capacitor closes a loop round the common-gate device.

Fix: M2's drain columns carry met1 only under their own met3 bar, with li
along the rest of the finger, as the cascode node's columns already did. The
coupling fell to 23 fF, most of it the li of neighbouring columns, and the
least K over the five corners is 3.38 at ff_cold.
