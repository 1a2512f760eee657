* Cells for the model bench with the input device left out
.subckt umbgate_core PAD_P PAD_N VDD_ESD VDD VSS GATE SOURCE CASG DRAIN IREF VCAS BIASSW MRG TEST
X1 PAD_P VDD_ESD sky130_fd_pr__diode_pd2nw_05v5 perim=40.5 area=5
X2 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 perim=40.5 area=5
X3 cascode CASG DRAIN VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X4 BIASSW GATE VSS sky130_fd_pr__res_high_po_0p35 l=15
X5 BIASSW VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X6 VDD VSS sky130_fd_pr__cap_mim_m3_1 l=40 w=40
Cw0 GATE VSS 4.1e-14
.ends umbgate_core

.subckt lna_passives GIN GDC CASG OUT RFOUT VSS
XCdc1 GIN GDC sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp1 CASG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1a OUT RFOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC2a RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
.ends lna_passives
