replica current against the LNA bias, test pin at 0.9 V
.option num_threads=1
.include ../circuits/umbgate_analog.sp
.include mode_pins.sp

* SUPPLY AND REFERENCE
Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Iref VDD IREF 150u

* TESTER AND RF PORTS
Vtest tester 0 0.9
Rtest tester TEST 10
Rsource PAD 0 50
Rload RFOUT 0 50

* MODE PINS
* Replica mode is entered at 1 ns, after an operating point in normal mode.
Xmodes REPLICA_EN LNA_OFF VDD 0 mode_pins replica=1 lna_off=0

Xdut PAD RFOUT VDD 0 IREF TEST REPLICA_EN LNA_OFF umbgate_analog

* LNA current from the drop across the source coil's series resistor (rls),
* which returns to the core's VSS
Bilna ilna 0 v={1000*(v(xdut.ls_mid) - v(xdut.vss_core))/rls}

.tran 50p 300n
.save v(xdut.ls_mid) v(xdut.vss_core) v(ilna) i(vtest) v(xdut.xcore.cascode) v(xdut.xcore.rep_drain) v(TEST) v(xdut.vcas)
.meas tran ilna_ma avg v(ilna) from=250n to=300n
.meas tran itest_ua avg par('-1e6*i(vtest)') from=250n to=300n
.meas tran error_pct param='100*(itest_ua - 50*ilna_ma)/(50*ilna_ma)'
.meas tran drain_gap_mv avg par('1000*(v(xdut.xcore.cascode) - v(xdut.xcore.rep_drain))') from=250n to=300n
.meas tran vcas_v avg v(xdut.vcas) from=250n to=300n

* Mrc saturation margin, Vds - (Vgs - Vth), which reduces to V(TEST) - VCAS + Vth.
* Vth is taken as 0.7 V, below the kit's value at Vsb near 0.4 V in every
* corner (0.73 to 0.88 V), so the margin errs low.
.meas tran mrc_margin_mv avg par('1000*(v(TEST) - v(xdut.vcas) + 0.7)') from=250n to=300n
.end
