* wire_loads
* Routing estimates, dropped block by block once the core is drawn and
* extracted. Pad metal is not here: it stays in the level above.
.subckt wire_loads PAD GIN GATE DRAIN RFOUT IREF VCAS CASG VDD VSS
* pad to the coil bond and the diodes
Cw_pad PAD VSS 10f
* coil return to the DC block
Cw_gin GIN VSS 10f
* gate bus along the M1 array
Cw_gate GATE VSS 25f
* drain bus from M2 to the load coil and C1
Cw_drain DRAIN VSS 30f
* output trace to the RFOUT pad
Cw_rfout RFOUT VSS 20f
* bias lines across the mirror
Cw_iref IREF VSS 10f
Cw_vcas VCAS VSS 10f
Cw_casg CASG VSS 10f
.ends
