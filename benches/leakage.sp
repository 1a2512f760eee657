umbgate rail clamp leakage at the corner supply
.option num_threads=1
.include ../circuits/rail_trigger.sp
.include ../circuits/rail_clamp.sp

* SUPPLY
* Ramped in, then held long enough for the RC node to settle (tau about 0.4 us).
Vsupply vsrc 0 pwl(0 0 10u {vdd} 30u {vdd})
Rsource vsrc vsense 1
Vsense vsense vdd 0
Xtrigger vdd 0 gate rail_trigger
Xclamp gate vdd 0 rail_clamp

* MEASURE
Bcurrent iua 0 v=i(Vsense)*1e6
.save v(iua)
.tran 20n 30u 0 50n
.meas tran iclamp_ua avg v(iua) from=25u to=30u
.end
