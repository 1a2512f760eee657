Transient gain of a 6 dB pi attenuator at 2.44 GHz
.option num_threads=1
.include attenuator_pi.sp

Vemf src 0 dc 0 sin(0 0.2 2.44g)
Rsource src in 50
Xattenuator in out attenuator_pi loss_db=6
Rload out 0 50

.control
tran 10p 12n 0 10p
wrdata tone.dat v(src) v(out)
.endc
.end
