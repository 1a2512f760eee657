* rail_clamp

.subckt rail_clamp GATE VDD VSS

* Fingers of 5 um, 30 to an instance, 30 instances (4500 um) at minimum L, 1.5
* times the first width, which takes about 0.1 V off the clamp drop at 0.5 A. Drains
* get the fifteen inner diffusions, sources the fourteen inner and both ends.

Xm1 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56 $ one group of 30 fingers in a row of 150
Xm2 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm3 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm4 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm5 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm6 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm7 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm8 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm9 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm10 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm11 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm12 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm13 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm14 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm15 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm16 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm17 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm18 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm19 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm20 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm21 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm22 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm23 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm24 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm25 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm26 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm27 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm28 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm29 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56
Xm30 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=46.4 pd=167.4 ps=178.56

.ends
