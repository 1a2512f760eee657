Noise figure of a 3 dB pi attenuator at 85 C with the source noiseless
.option num_threads=1
.option sparse
.temp 85
.include attenuator_pi.sp

Vemf emf 0 dc 0 ac 1
Rsource emf in 50 noisy=0
Xattenuator in out attenuator_pi loss_db=3
Rload out 0 50 noisy=0

.noise v(out) Vemf lin 9 2.40g 2.48g
.control
run
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
.endc
.end
