* supply_decap

.subckt supply_decap VDD VSS

* Eight 40 x 40 um MIM plates, 25.8 pF nominal and 22.8 pF at low cap.
Xc1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ holds VDD while the clamp turns on
Xc2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
Xc3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
Xc4 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
Xc5 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
Xc6 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
Xc7 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
Xc8 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

.ends
