umbgate supply ramp to 1.98 V, clamp gate held off
.include ../circuits/umbgate_analog.sp
.include mode_pins.sp
.option num_threads=1

* SUPPLY AND REFERENCE
* The ramp ends at 1.98 V at every corner, the top of the supply range.
Vsupply vdd_src 0 PWL(0 0 10u 1.98 20u 1.98)
Rsupply vdd_src vdd 0.5
Iref vdd iref PWL(0 0 10u 150u)

Rsource pad 0 50
Rload rfout 0 50
Xdut pad rfout vdd 0 iref test replica_en lna_off umbgate_analog
Rtest test 0 1meg
Xmodes replica_en lna_off vdd 0 mode_pins replica=0 lna_off=0

.control
save v(vdd) v(xdut.xcore.clamp_gate) v(xdut.xcore.rc)
tran 10n 20u 0 20n
let gate = v(xdut.xcore.clamp_gate)
let vgate_max_v = vecmax(gate)
let vdd_at_peak_v = vecmax((gate ge vgate_max_v) * v(vdd))

* The RC node lags a linear ramp by tau times the slope (1.98 V in 10 us).
let window = (time ge 7.9u) * (time le 8.1u)
let rc_lag = mean(window * (v(vdd) - v(xdut.xcore.rc))) / mean(window)
let trigger_tau_us = rc_lag / 0.198

echo "vgate_max_v = $&vgate_max_v"
echo "vdd_at_peak_v = $&vdd_at_peak_v"
echo "trigger_tau_us = $&trigger_tau_us"
.endc
.end
