Two-tone test of a cubic transfer with a known intercept
.option num_threads=1
* The default reltol leaves about 1e-5 V of Newton error on v(out), which moves
* the IM3 products by 0.2 dB at -66 dBc. reltol 1e-6 brings it below 0.01 dB.
.option reltol=1e-6
* v(out) = a1 v(in) + a3 v(in)^3 gives an IIP3 of sqrt(4/3 |a1/a3|) = 1.1547 V peak
* at the input, 11.2494 dBm in 50 ohm. Each tone is 0.05 V peak at the EMF,
* -22.0412 dBm available.
.param a1=4 a3=-4

V1 src mid dc 0 sin(0 0.05 2.44g)
V2 mid 0 dc 0 sin(0 0.05 2.45g 0 0 20)
Rsource src in 50
Rinput in 0 50
Bamplifier out 0 v={a1*v(in) + a3*v(in)*v(in)*v(in)}
Rload out 0 50

.control
tran 10p 110n 0 10p
wrdata twotone.dat v(out)
.endc
.end
