* bias_mirror
.subckt bias_mirror IREF VCAS BIASSW GATE MRG TEST rep_drain VDD VSS

* REFERENCE DIODE
* IREF is sunk into Mdc's drain, and Md takes its gate from there (wide-swing
* cascode diode), so the IREF node biases M1 and Mr.
XMdc IREF VCAS ref_drain VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 1:20 copy of M2
XMd ref_drain IREF VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.25 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 fingers of M1, 1:20

* CASCODE BIAS
* VCAS is one Mdc finger at Mdc's current density stacked on Rv, so the
* drains of M1, Md and Mr sit at the drop across Rv.
XMv sense IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 fingers of Md, 37.5 uA
XMpd sense sense VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=4.64 as=5.8 pd=36.64 ps=45.8 $ long for mirror accuracy
XMpo VCAS sense VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=4.64 as=5.8 pd=36.64 ps=45.8 $ wide, for 0.1 V of margin under VCAS at 1.62 V
XMvc VCAS VCAS cas_foot VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one Mdc finger, same density
XRv cas_foot VSS VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 11 kohm puts the drains near 0.4 V

* REPLICA
XMr rep_drain MRG VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.25 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ same as Md
XMrc TEST VCAS rep_drain VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ same as Mdc

* GATE BIAS
XRb BIASSW GATE VSS sky130_fd_pr__res_high_po_0p35 l=15 $ 16 kohm, about 0.02 on the noise factor by hand estimate
XCb BIASSW VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF shunts the switch noise at 2.44 GHz
.ends
