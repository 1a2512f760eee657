* umbgate_analog
.include esd_diodes.sp
.include rail_trigger.sp
.include rail_clamp.sp
.include supply_decap.sp
.include lna_core.sp
.include bias_mirror.sp
.include test_mux.sp
.include lna_passives.sp
.include wire_loads.sp

.param f_rf=2.44e9
.param lg_h=8n lg_q=15
.param ls_h=0.5n ls_q=15
.param ld_h=3n ld_q=8
.param two_pi=6.283185307
.param rlg={two_pi*f_rf*lg_h/lg_q} rls={two_pi*f_rf*ls_h/ls_q} rld={two_pi*f_rf*ld_h/ld_q}

.subckt umbgate_analog PAD RFOUT VDD VSS IREF TEST REPLICA_EN LNA_OFF

* PROTECTION
* Diode series resistance: 1.11 ohm a unit, from the kit's diode_pd2nw_05v5_esd
* and diode_pw2nd_05v5_esd subcircuits, over the units drawn. esd_units must
* equal the stripes a side in esd_diodes.
.param esd_units=4
Rdp PAD pad_p {1.11/esd_units}
Rdn PAD pad_n {1.11/esd_units}
Xesd pad_p pad_n vdd_esd vss_esd esd_diodes
* ESD bus, each rail: 0.2 ohm at most from the drawn metal
Rbus_vdd vdd_esd VDD 0.2
Rbus_vss vss_esd VSS 0.2
Xtrigger VDD VSS clamp_gate rail_trigger
Xclamp clamp_gate VDD vss_esd rail_clamp
Xdecap VDD VSS supply_decap

* PAD METAL
* Kept after drawing: the core layout draws the diodes, not the pad.
Cpad PAD VSS 35f

* COILS
* Lumped L with series R = 2 pi f L / Q at 2.44 GHz, outside the core
Lg PAD lg_mid {lg_h}
Rlg lg_mid gin {rlg}
Ls s_m1 ls_mid {ls_h}
Rls ls_mid VSS {rls}

* LNA
Xpassives gin gdc casg drain RFOUT VSS lna_passives
* M1 gate resistance: 1 ohm at most for 2 um fingers contacted at both ends
Rgate gdc gate 1
Xcore gate s_m1 casg drain VSS lna_core

* LOAD COIL
Ld VDD ld_mid {ld_h}
Rld ld_mid drain {rld}

* BIAS AND TEST
Xmirror IREF vcas biassw gate mrg TEST VDD VSS bias_mirror
Xmux IREF biassw mrg vcas casg REPLICA_EN LNA_OFF VDD VSS test_mux

Xwires PAD gin gate drain RFOUT IREF vcas casg VDD VSS wire_loads
.ends
