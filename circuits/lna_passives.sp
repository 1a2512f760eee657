* lna_passives
.subckt lna_passives GIN GDC CASG OUT RFOUT VSS
* DC block, ten times Cgs of M1 so it barely moves the match
XCdc1 GIN GDC sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCdc2 GIN GDC sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* M2 gate to ground at 2.44 GHz, under 0.02 ohm of reactance per mS of M2
XCbyp1 CASG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCbyp2 CASG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* output divider: 50 ohm up to about 480 ohm across the load tank, tuned with the extracted core
XC1a OUT RFOUT sky130_fd_pr__cap_mim_m3_1 W=17.75 L=17.75
XC1b OUT RFOUT sky130_fd_pr__cap_mim_m3_1 W=17.75 L=17.75
XC2a RFOUT VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XC2b RFOUT VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
.ends
