* rail_clamp

.subckt rail_clamp GATE VDD VSS

* Fingers of 5 um, 24 to an instance, 25 instances (3000 um) at minimum L,
* which takes 0.1 V off the clamp drop at 0.5 A and leaves that to the diodes'
* contact resistance. Drains get the twelve inner diffusions, sources the
* eleven inner and both ends.

Xm1 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145 $ 1.23 V at 0.5 A at ss_hot, 0.26 uA off at ff_hot
Xm2 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm3 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm4 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm5 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm6 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm7 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm8 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm9 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm10 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm11 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm12 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm13 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm14 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm15 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm16 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm17 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm18 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm19 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm20 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm21 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm22 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm23 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm24 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145
Xm25 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=37.7 pd=134 ps=145

.ends
