* attenuator_pi
* Matched pi attenuator of plain resistors for a 50 ohm system.
.subckt attenuator_pi in out params: loss_db=3
.param ratio={pwr(10, loss_db/20)}
Rin in 0 {50*(ratio+1)/(ratio-1)}
Rseries in out {50*(ratio*ratio-1)/(2*ratio)}
Rout out 0 {50*(ratio+1)/(ratio-1)}
.ends
