* umbgate_core
.include esd_diodes.sp
.include rail_trigger.sp
.include rail_clamp.sp
.include supply_decap.sp
.include lna_core.sp
.include bias_mirror.sp

.subckt umbgate_core PAD_P PAD_N VDD_ESD VDD VSS GATE SOURCE CASG DRAIN IREF VCAS BIASSW MRG TEST

* clamp_gate, rc, cascode and rep_drain are nets of this level, labelled in
* the layout, so benches probe them by one name on the schematic and the
* extracted core.

* PROTECTION
Xesd PAD_P PAD_N VDD_ESD VSS esd_diodes
Xtrigger VDD VSS clamp_gate rc rail_trigger
Xclamp clamp_gate VDD VSS rail_clamp
Xdecap VDD VSS supply_decap

* LNA DEVICES AND BIAS
Xlna GATE SOURCE CASG DRAIN cascode VSS lna_core
Xmirror IREF VCAS BIASSW GATE MRG TEST rep_drain VDD VSS bias_mirror
.ends
