umbgate supply ramps to 1.98 V of other shapes, clamp gate held off
.include ../../circuits/umbgate_analog.sp
.include ../mode_pins.sp
.option num_threads=1
.param shape=1

* SUPPLY AND REFERENCE
* An exponential that reaches 99 % of 1.98 V at 10 us (time constant 2.17 us),
* steepest where the chain comes alive, and a linear ramp in 5 us, twice the
* slope of the ramp row.
Vexp vdd_src vdd_mid EXP(0 {1.98 * shape} 0 2.17u 100u 1u)
Vlinear vdd_mid 0 PWL(0 0 5u {1.98 * (1 - shape)} 20u {1.98 * (1 - shape)})
Rsupply vdd_src vdd 0.5
Iref vdd iref PWL(0 0 10u 150u)

Rsource pad 0 50
Rload rfout 0 50
Xdut pad rfout vdd 0 iref test replica_en lna_off umbgate_analog
Rtest test 0 1meg
Xmodes replica_en lna_off vdd 0 mode_pins replica=0 lna_off=0

.control
save v(vdd) v(xdut.xcore.clamp_gate)
tran 10n 20u 0 20n
let gate = v(xdut.xcore.clamp_gate)
let vgate_exp_v = vecmax(gate)
let vdd_at_exp_peak_v = vecmax((gate ge vgate_exp_v) * v(vdd))
echo "vgate_exp_v = $&vgate_exp_v"
meas tran vdd_half_s when v(vdd)=0.99 rise=1
let vdd_half_us = 1e6 * vdd_half_s
echo "vdd_half_us = $&vdd_half_us"
echo "vdd_at_exp_peak_v = $&vdd_at_exp_peak_v"

alterparam shape = 0
reset
tran 10n 20u 0 20n
let gate = v(xdut.xcore.clamp_gate)
let vgate_linear_5us_v = vecmax(gate)
echo "vgate_linear_5us_v = $&vgate_linear_5us_v"
.endc
.end
