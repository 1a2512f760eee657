* rail_clamp

.subckt rail_clamp GATE VDD VSS

* Fingers of 5 um, 24 to an instance, 21 instances (2520 um). Drains get the
* twelve inner diffusions, sources the eleven inner and both ends.

Xm1 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145 $ 0.59 A at 1.5 V at ss_hot, 0.06 uA off at ff_hot
Xm2 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm3 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm4 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm5 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm6 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm7 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm8 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm9 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm10 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm11 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm12 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm13 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm14 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm15 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm16 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm17 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm18 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm19 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm20 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm21 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=34.8 as=37.7 pd=134 ps=145

.ends
