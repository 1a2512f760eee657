umbgate two-tone intermodulation near 2.44 GHz
.include ../circuits/umbgate_analog.sp
.include mode_pins.sp
.option num_threads=1

* SUPPLY AND REFERENCE
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.5
Iref vdd iref 150u

* TWO TONES
* 2.42 and 2.46 GHz at -25 dBm available each (35.57 mV of EMF), so the
* tones and both third-order products fall on a 20 MHz grid.
Vtone1 src1 0 SIN(0 35.57m 2.42e9)
Vtone2 src src1 SIN(0 35.57m 2.46e9)
Rsource src pad 50
Rload rfout 0 50

Xdut pad rfout vdd 0 iref test replica_en lna_off umbgate_analog
Rtest test 0 1meg
Xmodes replica_en lna_off vdd 0 mode_pins replica=0 lna_off=0

.save v(rfout)

.control
tran 5p 80n 0 5p
wrdata twotone.dat v(rfout)
.endc
.end
