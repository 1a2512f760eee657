* lna_core
.subckt lna_core G S CASG OUT x VSS
* 160 fingers of 2 um at L 0.25: 3 mA at gm/ID near 12, drawn as 20 islands
* of 8 fingers like Md and Mr, so the junctions are 20 times theirs
XM1 x G S VSS sky130_fd_pr__nfet_01v8 W=320 L=0.25 nf=160 ad=46.4 as=58.0 pd=366.4 ps=458.0
* cascode 80 fingers of 2 um at minimum L, 1:20 to Mdc and Mrc
XM2 OUT CASG x VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=80 ad=23.2 as=23.8 pd=182 ps=186
.ends
