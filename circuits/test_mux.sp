* test_mux
.subckt test_mux IREF BIASSW MRG VCAS CASG REPLICA_EN LNA_OFF VDD VSS

* CONTROL INVERTERS
XMinv1n lna_on LNA_OFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives gates only
XMinv1p lna_on LNA_OFF VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for a mid trip point
XMinv2n replica_off REPLICA_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives gates only
XMinv2p replica_off REPLICA_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for a mid trip point

* BIAS SWITCH
* The bias node sits near 0.8 V. The pfet halves are nearly off there (Vtp is
* about 1 V), and at 1.62 V and -40 C the nfets run near threshold. No DC
* current flows, so the nfets still pass the level exactly, only more slowly.
XMbn IREF lna_on BIASSW VSS sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=32 ad=9.28 as=9.57 pd=73.28 ps=75.57 $ wide, since it charges Cdc through Rb near threshold
XMbp IREF LNA_OFF BIASSW VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ helps only where Vtp is low
XMbd BIASSW LNA_OFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low leakage

* REPLICA GATE SWITCH
XMgn IREF REPLICA_EN MRG VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ settles Mr's gate within 100 ns at 1.62 V, -40 C
XMgp IREF replica_off MRG VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps only where Vtp is low
XMgd MRG replica_off VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low leakage

* CASCODE GATE DRIVER
XMcp VCAS LNA_OFF CASG VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VCAS is high enough for a pfet alone
XMcd CASG LNA_OFF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the cascode bypass
.ends
