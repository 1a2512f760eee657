one dfrtp_1 flop from the converter, clocked against its truth table
.option num_threads=1
.include kit.spice
.include one_flop.sp

* SUPPLY AND STIMULUS
* Rising clock edges at 10, 30, 50 ... ns, D moves on the falling edges.
Vdd vdd 0 1.8
Vclk clk 0 PULSE(0 1.8 10n 0.2n 0.2n 9.8n 20n)
Vd d 0 PWL(0 1.8 40n 1.8 40.2n 0 60n 0 60.2n 1.8 80n 1.8 80.2n 0 100n 0 100.2n 1.8)
Vrst rst_n 0 PWL(0 0 15n 0 15.2n 1.8 120n 1.8 120.2n 0)
Xdut q clk d rst_n vdd 0 one_flop

.save v(q)

.control
tran 0.05n 140n
meas tran q_14ns find v(q) at=14n
meas tran q_28ns find v(q) at=28n
meas tran q_38ns find v(q) at=38n
meas tran q_48ns find v(q) at=48n
meas tran q_58ns find v(q) at=58n
meas tran q_68ns find v(q) at=68n
meas tran q_78ns find v(q) at=78n
meas tran q_98ns find v(q) at=98n
meas tran q_118ns find v(q) at=118n
meas tran q_125ns find v(q) at=125n
meas tran q_138ns find v(q) at=138n
.endc
.end
