* wire_loads
* Routing outside the drawn core. Nets inside it are extracted, and the pad
* metal stays in the level above.
.subckt wire_loads PAD GIN DRAIN RFOUT VSS
* pad to the coil bond and the diodes
Cw_pad PAD VSS 10f
* coil return to the DC block
Cw_gin GIN VSS 10f
* drain bus from the core to the load coil and C1
Cw_drain DRAIN VSS 30f
* output trace to the RFOUT pad
Cw_rfout RFOUT VSS 20f
.ends
