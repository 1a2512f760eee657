* two pad diodes and a clamp finger on hand-sized wiring, resistance only
.subckt rc_ladder PAD_P VDD_ESD PAD_N VDD VSS
Rw0 PAD_P PAD_P__a 1.0
Rw1 PAD_P__a PAD_P__t0 2.0
Rw2 PAD_P__a PAD_P__t1 2.0
X0 PAD_P__t0 VDD_ESD__t0 sky130_fd_pr__diode_pd2nw_05v5 perim=40.5 area=5
X1 PAD_P__t1 VDD_ESD__t1 sky130_fd_pr__diode_pd2nw_05v5 perim=40.5 area=5
Rw3 VDD_ESD VDD_ESD__n0 0.5
Rw4 VDD_ESD__n0 VDD_ESD__t0 3.0
Rw5 VDD_ESD__n0 VDD_ESD__t1 3.0
X2 VSS__t0 PAD_N__t0 sky130_fd_pr__diode_pw2nd_05v5 perim=40.5 area=5
Rw6 PAD_N PAD_N__t0 4.0
Rw7 VSS VSS__t0 6.0
X3 VDD__t0 clamp_gate VSS__t1 VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
Rw8 VDD VDD__t0 0.25
Rw9 VSS VSS__t1 0.125
Rw10 VSS__t1 VSS__t0 100
.ends
