umbgate whole input from power-up, 2.44 GHz tone at -40 dBm through the pad
.include ../circuits/umbgate_analog.sp
.include mode_pins.sp
.option num_threads=1
.csparam rld_ohm={rld}

* SUPPLY AND REFERENCE
* A 2 us ramp in coarse steps, then the tone at 3 us once the bias has settled.
Vsupply vdd_src 0 PWL(0 0 2u {vdd})
Rsupply vdd_src vdd 0.5
Iref vdd iref PWL(0 0 2u 150u)

* TONE
* -40 dBm available from 50 ohm is 6.325 mV of EMF.
Vsource src 0 SIN(0 6.325m 2.44e9 3u)
Rsource src pad 50
Rload rfout 0 50

* TIME STEP
* A 40 ps pulse train from 3 us forces a time point every 10 ps, 41 a period,
* once the tone is on, so the ramp keeps coarse steps. Against a point every
* 2.5 ps the gain reads 0.03 dB lower (schematic, tt and ss_hot).
Vstep step 0 PULSE(0 1 3u 10p 10p 10p 40p)
Rstep step 0 1k

Xdut pad rfout vdd 0 iref test replica_en lna_off umbgate_analog
Rtest test 0 1meg
Xmodes replica_en lna_off vdd 0 mode_pins replica=0 lna_off=0

.save v(src) v(rfout) v(xdut.ld_mid) v(xdut.drain) v(xdut.xcore.clamp_gate)

.control
tran 10p 3.03u 0 20n
meas tran vld_mid avg v(xdut.ld_mid) from=2.9u to=3u
meas tran vdrain avg v(xdut.drain) from=2.9u to=3u
let ilna_ma = 1000*(vld_mid - vdrain)/rld_ohm
echo "ilna_ma = $&ilna_ma"
wrdata tone.dat v(src) v(rfout)
.endc
.end
