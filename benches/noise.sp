umbgate noise figure at the pad, normal mode
.include ../circuits/umbgate_analog.sp
.include mode_pins.sp
.option num_threads=1
.csparam omega_rf={two_pi*f_rf}

* SUPPLY AND REFERENCE
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.5
Iref vdd iref 150u

* SOURCE AND LOAD NOISELESS
* The source's 290 K noise is added in the measurement, because a resistor's
* own temp= is read as an offset once the kit's models are loaded.
Vsource src 0 dc 0 ac 1
Rsource src pad 50 noisy=0
Rload rfout 0 50 noisy=0

Xdut pad rfout vdd 0 iref test replica_en lna_off umbgate_analog
Rtest test 0 1meg
Xmodes replica_en lna_off vdd 0 mode_pins replica=0 lna_off=0

.control
op

* PAD CAPACITANCE
* Everything at the pad but the gate coil: diodes, pad metal and wiring.
ac lin 1 2.44e9 2.44e9
let ishunt = -i(Vsource) - i(l.xdut.lg)
let pad_cap_ff = 1e15*imag(ishunt/v(pad))/omega_rf
echo "pad_cap_ff = $&pad_cap_ff"

noise v(rfout) Vsource lin 9 2.40e9 2.48e9
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
.endc
.end
