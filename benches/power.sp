umbgate supply power, normal mode, settled transient
.include ../circuits/umbgate_analog.sp
.include mode_pins.sp
.option num_threads=1
.csparam rld_ohm={rld}
.csparam vdd_v={vdd}

* SUPPLY AND REFERENCE
* A 10 us ramp keeps the rail clamp off, so the settled current is the idle one.
Vsupply vdd_src 0 PWL(0 0 10u {vdd})
Rsupply vdd_src vdd 0.5
Iref vdd iref PWL(0 0 10u 150u)

Rsource pad 0 50
Rload rfout 0 50
Xdut pad rfout vdd 0 iref test replica_en lna_off umbgate_analog
Rtest test 0 1meg
Xmodes replica_en lna_off vdd 0 mode_pins replica=0 lna_off=0

.save v(xdut.ld_mid) v(xdut.drain) i(Vsupply)

.control
tran 20n 14u 0 20n
meas tran isupply avg i(Vsupply) from=13u to=14u
meas tran vld_mid avg v(xdut.ld_mid) from=13u to=14u
meas tran vdrain avg v(xdut.drain) from=13u to=14u
let pdd_mw = -1000*isupply*$&vdd_v
let ilna_ma = 1000*(vld_mid - vdrain)/rld_ohm
let isupply_ma = -1000*isupply
echo "pdd_mw = $&pdd_mw"
echo "ilna_ma = $&ilna_ma"
echo "isupply_ma = $&isupply_ma"
.endc
.end
