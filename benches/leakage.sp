umbgate core supply current at the corner supply, reference off
.option num_threads=1
.include ../circuits/umbgate_core.sp

* SUPPLY
* Ramped in, then held long enough for the RC node to settle (tau about 0.4 us).
Vsupply vsrc 0 pwl(0 0 10u {vdd} 30u {vdd})
Rsource vsrc vsense 1
Vsense vsense vdd 0

* CORE, REFERENCE OFF
* IREF is held at 0 so that the mirror and VCAS branches carry nothing and the
* supply current is the clamp's and the trigger's. The LNA ports sit where the
* LNA-off mode leaves them: gate and cascode gate at VSS, drain at VDD.
Xcore 0 0 vdd vdd 0 0 0 0 vdd 0 vcas 0 0 vdd umbgate_core
Rvcas vcas 0 1meg

* MEASURE
Bcurrent iua 0 v=i(Vsense)*1e6
.save v(iua)
.tran 20n 30u 0 50n
.meas tran iclamp_ua avg v(iua) from=25u to=30u
.end
