* esd_diodes

.subckt esd_diodes PAD_P PAD_N VDD VSS

* Stripes of 20 x 0.25 um with one contact row, each between two tie stripes
* 0.27 um away. The count of each group is set by its RC extraction at the high
* corner, where the contacts and the well between stripe and tie scale with the
* diode area: Dp has 28 stripes and Dn 21, since the p-well is 4.4 kohm/sq.

* P+/N-WELL TO VDD
Xdp1 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5 $ one 20 um stripe
Xdp2 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp3 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp4 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp5 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp6 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp7 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp8 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp9 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp10 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp11 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp12 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp13 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp14 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp15 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp16 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp17 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp18 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp19 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp20 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp21 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp22 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp23 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp24 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp25 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp26 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp27 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
Xdp28 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5

* N+/P-WELL FROM VSS
Xdn1 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5 $ one 20 um stripe
Xdn2 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn3 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn4 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn5 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn6 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn7 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn8 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn9 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn10 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn11 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn12 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn13 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn14 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn15 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn16 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn17 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn18 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn19 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn20 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn21 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5

.ends
