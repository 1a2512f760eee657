# Wiring capacitance of the drawn core

The first extraction of the drawn core put 185 fF between PAD_P and VDD_ESD
and 138 fF between PAD_N and VSS, against 189 fF for the whole pad on the
schematic and a 250 fF budget. In the LNA array SOURCE read 124 fF to the
cascode node, and GATE 45 fF to SOURCE and 31 fF to the cascode node.

Cause: in each diode ladder met1 and met2 followed every stripe at a 0.52 um
pitch with the other net's stripe metal beside it, and met3 and met4 fingers
of each net crossed the other net's stripes over the whole array. In the LNA
the drain and source bars on met3 lay 0.3 um apart over the met2 of both
nets' columns, the x and SOURCE straps alternated on met4 at a 2 um pitch
with 0.4 um between them, and the SOURCE straps and bus ran over the gate
bus.

Fix: only li and met1 follow a diode stripe and leave at both ends into pad
buses outside the ladder. The ties rise through a via stack every 1.0 um to
met3 straps and leave on met4 and met5 fingers that cross the pad's met1
alone. In the LNA the bars are 0.5 um apart over their own columns' met2
only, the cascode node's columns carry met1 only under their own bar, each
half of the arrays has one x strap towards the centre and the SOURCE and
DRAIN straps on the outer side, and the gate bus lies below the SOURCE bus.
The figures after the fix are in doc/layout.md. The li of the ladders and
the tie stacks beside the pad's met1 remain, so the pads still read about
110 and 82 fF.
