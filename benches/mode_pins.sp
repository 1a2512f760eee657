* mode_pins
* Kit cells stand where the decoder's registered outputs will drive the pins.
* signoff supplies the sky130_fd_sc_hd cells by name, so no library is included.
* Both pins stand at their levels from the operating point on, since the
* replica bench reads DC currents. A PWL step on the LNA_OFF input stopped
* the powered pulse runs at the pulse's falling edge.

.subckt mode_pins REPLICA_EN LNA_OFF VDD VSS replica=0 lna_off=0
Vreplica replica_in VSS {replica*vdd}
Xreplica1 replica_in VSS VSS VDD VDD replica_n sky130_fd_sc_hd__inv_1
Xreplica2 replica_n VSS VSS VDD VDD REPLICA_EN sky130_fd_sc_hd__inv_1
Vlna_off lna_off_in VSS {lna_off*vdd}
Xlna_off1 lna_off_in VSS VSS VDD VDD lna_off_n sky130_fd_sc_hd__inv_1
Xlna_off2 lna_off_n VSS VSS VDD VDD LNA_OFF sky130_fd_sc_hd__inv_1
.ends
