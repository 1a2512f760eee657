umbgate noise figure at the pad, normal mode
.include ../circuits/umbgate_analog.sp
.include mode_pins.sp
.option num_threads=1

* SUPPLY AND REFERENCE
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.5
Iref vdd iref 150u

* SOURCE AT 290 K, LOAD NOISELESS
* The source resistor alone sits at 290 K, so the circuit stays at the
* corner temperature while NF keeps its standard reference.
Vsource src 0 dc 0 ac 1
Rsource src pad 50 temp=16.85
Rload rfout 0 50 noisy=0

Xdut pad rfout vdd 0 iref test replica_en lna_off umbgate_analog
Rtest test 0 1meg
Xmodes replica_en lna_off vdd 0 mode_pins replica=0 lna_off=0

.control
op
noise v(rfout) Vsource lin 9 2.40e9 2.48e9
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
.endc
.end
