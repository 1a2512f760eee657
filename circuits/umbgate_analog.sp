* umbgate_analog
.include umbgate_core.sp
.include test_mux.sp
.include lna_passives.sp
.include wire_loads.sp

.param f_rf=2.44e9
.param lg_h=7.75n lg_q=15
.param ls_h=0.5n ls_q=15
.param ld_h=3.9n ld_q=8
.param two_pi=6.283185307
.param rlg={two_pi*f_rf*lg_h/lg_q} rls={two_pi*f_rf*ls_h/ls_q} rld={two_pi*f_rf*ld_h/ld_q}

.subckt umbgate_analog PAD RFOUT VDD VSS IREF TEST REPLICA_EN LNA_OFF

* PROTECTION ESTIMATES
* Extraction is capacitance only, so the wiring resistance of the pulse paths
* stands here. Each figure is at or above the core's RC extraction at the kit's
* high-resistance corner, which tests/test_protection_estimates.py checks.
* Diode groups: both sides of the junction, from the port to the diodes.
Rdp PAD pad_p 2.0
Rdn PAD pad_n 4.35
* Rails: clamp drains from VDD and clamp sources from VSS
Rbus_vdd vdd_esd VDD 0.15
Rbus_vss vss_core VSS 0.1

* PAD METAL
* Kept after drawing: the core layout draws the diodes, not the pad.
Cpad PAD VSS 35f

* COILS
* Lumped L with series R = 2 pi f L / Q at 2.44 GHz, outside the core
Lg PAD lg_mid {lg_h}
Rlg lg_mid gin {rlg}
Ls s_m1 ls_mid {ls_h}
Rls ls_mid vss_core {rls}

* DRAWN CORE
* One substrate net, so the core has one VSS, which reaches the chip ground
* through the VSS rail estimate.
Xcore pad_p pad_n vdd_esd VDD vss_core gate s_m1 casg drain IREF vcas biassw mrg TEST umbgate_core

* LNA PASSIVES
Xpassives gin gdc casg drain RFOUT VSS lna_passives
* M1 gate resistance: 1 ohm at most for 2 um fingers contacted at both ends
Rgate gdc gate 1

* LOAD COIL
Ld VDD ld_mid {ld_h}
Rld ld_mid drain {rld}

* TEST MUX
Xmux IREF biassw mrg vcas casg REPLICA_EN LNA_OFF VDD VSS test_mux

Xwires PAD gin drain RFOUT VSS wire_loads
.ends
