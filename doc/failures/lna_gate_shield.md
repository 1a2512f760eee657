# Met4 shield over M1's gate

The extraction's loss of S21 sits mostly on M1's gate, and its coupling to
the cascode node costs the most through Miller. A met4 VSS shield was tried
where met4 was free above M1's gate: under the met5 bar that joins the two x
straps over the top row, on the left from the x strap to the VSS trunk, and
on the right from the rep strap to the x strap, tied down to the top
dummy's source bar. Read on the layout with 8-finger islands (capacitance
only, sum of the C lines on each pair):

| Pair | Without (fF) | With the shield (fF) |
|---|---|---|
| GATE to cascode | 25.94 | 25.91 |
| GATE to VSS | 45.71 | 45.81 |
| cascode to VSS | 9.31 | 10.92 |

The shield takes 0.03 fF off the gate and puts 1.6 fF on the cascode node,
so it was left out. Elsewhere the met4 above the gate strips is the x,
SOURCE and VSS straps themselves, and the met3 between is taken by the bars.

The coupling is lateral instead. Each island's drain bar (x) and source bar
(SOURCE) on met3 ran to the edge of the diffusion, 0.145 um from the met1 and
met2 gate strip along the poly bar beside it, so the bar's edge overhung the
strip's side along every island. With both bars stopping 0.25 um inside the
diffusion (0.5 um tall, the same via2 and via3 counts), and with li alone on
the two tap stripes between the islands of a half, the same extraction reads
GATE to cascode 22.0 fF, GATE to SOURCE 39.6 fF, GATE to VSS 44.2 fF and
SOURCE to cascode 57.4 fF (table in doc/layout.md, "LNA array").
