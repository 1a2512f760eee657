* esd_diodes

.subckt esd_diodes PAD_P PAD_N VDD VSS

* Stripes of 20 x 0.25 um with one contact row, each between two tie stripes
* 0.27 um away, so the series resistance is set by the contacts and the well
* gap. Dp has 14 stripes (about 1.4 ohm) and Dn 10 (about 4.3 ohm, since the
* p-well is 4.4 kohm/sq), sized against the pulse rows and the pad capacitance.

* P+/N-WELL TO VDD
Xdp1 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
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

* N+/P-WELL FROM VSS
Xdn1 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn2 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn3 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn4 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn5 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn6 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn7 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn8 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn9 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5
Xdn10 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=40.5

.ends
