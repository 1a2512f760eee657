umbgate test-mode sequence through the decoder: replica, LNA-off and normal words
.option num_threads=1
* Gear integration: with the trapezoidal rule a flop of the decoder lost its
* state on a falling clock edge crossed in 300 ps steps
* (doc/failures/decoder_clock_edge_step.md).
.option method=gear
.include ../circuits/umbgate.sp
.include testmode_stimulus.inc
.csparam rls_ohm={rls}
.csparam vdd_v={vdd}

* SUPPLY AND REFERENCE
* Both are up from the operating point with RST_N low, so every flop starts
* cleared. The reference is off for the leakage reading only.
Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Iref VDD IREF PWL(0 150u {t_iref_off} 150u {t_iref_off+10n} 0 {t_iref_on} 0 {t_iref_on+10n} 150u)

* TESTER
* 50 ohm drivers, the pad held at 0 V through its 50 ohm source, and the test
* pin held at 0.9 V. The pad is not forced any higher because the kit's diodes
* then read a current of rounding (doc/failures/pad_forced_mid_supply.md).
Rclk clk_src CLK 50
Rrst rst_src RST_N 50
Rtdi tdi_src TDI 50
Vpad pad_src 0 0
Rsource pad_src PAD 50
Vtest tester 0 0.9
Rtest tester TEST 10
Rload RFOUT 0 50

Xdut PAD RFOUT VDD 0 IREF TEST CLK RST_N TDI umbgate

.save v(xdut.replica_en) v(xdut.lna_off) v(xdut.xanalog.ls_mid) v(xdut.xanalog.vss_core)
.save i(vsupply) i(vtest) i(vpad)

.control
tran 1n $&t_stop 0 10n

* MODE OUTPUTS
meas tran replica_reset find v(xdut.replica_en) at=$&t_check_reset
meas tran off_reset find v(xdut.lna_off) at=$&t_check_reset
meas tran replica_replica_early find v(xdut.replica_en) at=$&t_check_replica_early
meas tran off_replica_early find v(xdut.lna_off) at=$&t_check_replica_early
meas tran replica_replica find v(xdut.replica_en) at=$&t_check_replica
meas tran off_replica find v(xdut.lna_off) at=$&t_check_replica
meas tran replica_off_early find v(xdut.replica_en) at=$&t_check_off_early
meas tran off_off_early find v(xdut.lna_off) at=$&t_check_off_early
meas tran replica_off find v(xdut.replica_en) at=$&t_check_off
meas tran off_off find v(xdut.lna_off) at=$&t_check_off
meas tran replica_normal_early find v(xdut.replica_en) at=$&t_check_normal_early
meas tran off_normal_early find v(xdut.lna_off) at=$&t_check_normal_early
meas tran replica_normal find v(xdut.replica_en) at=$&t_check_normal
meas tran off_normal find v(xdut.lna_off) at=$&t_check_normal

* REPLICA MODE
meas tran itest avg i(vtest) from=$&t_replica_from to=$&t_replica_to
meas tran vls_replica avg v(xdut.xanalog.ls_mid) from=$&t_replica_from to=$&t_replica_to
meas tran vcore_replica avg v(xdut.xanalog.vss_core) from=$&t_replica_from to=$&t_replica_to

* LNA OFF, REFERENCE ON, THEN OFF
meas tran isupply_bias avg i(vsupply) from=$&t_bias_off_from to=$&t_bias_off_to
meas tran isupply_leak avg i(vsupply) from=$&t_leak_from to=$&t_leak_to
meas tran ipad_leak avg i(vpad) from=$&t_leak_from to=$&t_leak_to

* NORMAL MODE
meas tran vls_normal avg v(xdut.xanalog.ls_mid) from=$&t_normal_from to=$&t_normal_to
meas tran vcore_normal avg v(xdut.xanalog.vss_core) from=$&t_normal_from to=$&t_normal_to

* FIGURES
* Each output is judged against the mode that the sequence has loaded by then:
* reset, replica (01), LNA off (10) and normal (00), each also checked just
* before its load, when the previous mode must still hold.
let half = vdd_v/2
let mode_errors = (replica_reset gt half) + (off_reset gt half)
let mode_errors = mode_errors + (replica_replica_early gt half) + (off_replica_early gt half)
let mode_errors = mode_errors + (replica_replica lt half) + (off_replica gt half)
let mode_errors = mode_errors + (replica_off_early lt half) + (off_off_early gt half)
let mode_errors = mode_errors + (replica_off gt half) + (off_off lt half)
let mode_errors = mode_errors + (replica_normal_early gt half) + (off_normal_early lt half)
let mode_errors = mode_errors + (replica_normal gt half) + (off_normal gt half)
let itest_ua = -1e6*itest
let ilna_replica_ma = 1000*(vls_replica - vcore_replica)/rls_ohm
let replica_error_pct = 100*(itest_ua - 50*ilna_replica_ma)/(50*ilna_replica_ma)
let isupply_off_ua = -1e6*isupply_bias
let isupply_leak_ua = -1e6*isupply_leak
let ipad_na = 1e9*ipad_leak
let ilna_ma = 1000*(vls_normal - vcore_normal)/rls_ohm
let ilna_return_pct = 100*(ilna_ma - ilna_replica_ma)/ilna_replica_ma
echo "mode_errors = $&mode_errors"
echo "itest_ua = $&itest_ua"
echo "ilna_replica_ma = $&ilna_replica_ma"
echo "replica_error_pct = $&replica_error_pct"
echo "isupply_off_ua = $&isupply_off_ua"
echo "isupply_leak_ua = $&isupply_leak_ua"
echo "ipad_na = $&ipad_na"
echo "ilna_ma = $&ilna_ma"
echo "ilna_return_pct = $&ilna_return_pct"
.endc
.end
