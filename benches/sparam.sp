umbgate two-port S-parameters, normal mode
.include ../circuits/umbgate_analog.sp
.include mode_pins.sp
.option num_threads=1
.csparam rld_ohm={rld}

* SUPPLY AND REFERENCE
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.5
Iref vdd iref 150u

* PORTS
Vport1 pad 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

Xdut pad rfout vdd 0 iref test replica_en lna_off umbgate_analog
Rtest test 0 1meg
Xmodes replica_en lna_off vdd 0 mode_pins replica=0 lna_off=0

.control
op
let ilna_ma = 1000*(v(xdut.ld_mid) - v(xdut.drain))/rld_ohm
echo "ilna_ma = $&ilna_ma"
sp lin 1496 0.1e9 30e9
wrdata sparam.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
