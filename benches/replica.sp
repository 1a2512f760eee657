replica current against the LNA bias, test pin at 0.9 V
.option num_threads=1
.include ../circuits/umbgate_analog.sp
.include mode_pins.sp
.csparam rls_ohm={rls}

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
* Replica mode from the operating point on: the bench reads DC currents, and
* an operating point has every gate settled, including M1's behind Rb.
Xmodes REPLICA_EN LNA_OFF VDD 0 mode_pins replica=1 lna_off=0

Xdut PAD RFOUT VDD 0 IREF TEST REPLICA_EN LNA_OFF umbgate_analog

.control
op
* LNA current from the drop across the source coil's series resistor (rls),
* which returns to the core's VSS
let ilna_ma = 1000*(v(xdut.ls_mid) - v(xdut.vss_core))/rls_ohm
let itest_ua = -1e6*i(vtest)
let error_pct = 100*(itest_ua - 50*ilna_ma)/(50*ilna_ma)
let drain_gap_mv = 1000*(v(xdut.xcore.cascode) - v(xdut.xcore.rep_drain))
let vcas_v = v(xdut.vcas)
* Mrc saturation margin, Vds - (Vgs - Vth), which reduces to V(TEST) - VCAS + Vth.
* Vth is taken as 0.7 V, below the kit's value at Vsb near 0.4 V in every
* corner (0.73 to 0.88 V), so the margin errs low.
let mrc_margin_mv = 1000*(v(test) - v(xdut.vcas) + 0.7)
echo "ilna_ma = $&ilna_ma"
echo "itest_ua = $&itest_ua"
echo "error_pct = $&error_pct"
echo "drain_gap_mv = $&drain_gap_mv"
echo "vcas_v = $&vcas_v"
echo "mrc_margin_mv = $&mrc_margin_mv"
.endc
.end
