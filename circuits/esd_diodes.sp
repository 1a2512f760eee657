* esd_diodes

.subckt esd_diodes PAD_P PAD_N VDD VSS

* Four stripes a side, each 10 um by 0.5 um (area 5 um2, perimeter 21 um).
* The 84 um of perimeter carry 0.5 A at 6 mA/um.

* P+/N-WELL TO VDD
Xdp1 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=21 $ 10 x 0.5 um stripe
Xdp2 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=21 $ 10 x 0.5 um stripe
Xdp3 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=21 $ 10 x 0.5 um stripe
Xdp4 PAD_P VDD sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=21 $ 10 x 0.5 um stripe

* N+/P-WELL FROM VSS
Xdn1 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=21 $ 10 x 0.5 um stripe
Xdn2 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=21 $ 10 x 0.5 um stripe
Xdn3 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=21 $ 10 x 0.5 um stripe
Xdn4 VSS PAD_N sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=21 $ 10 x 0.5 um stripe

.ends
