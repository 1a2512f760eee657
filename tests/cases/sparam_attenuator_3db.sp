S-parameters of a 3 dB pi attenuator
.option num_threads=1
.include attenuator_pi.sp

V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
Xattenuator p1 p2 attenuator_pi loss_db=3

.control
sp lin 1496 0.1g 30g
wrdata sparam.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
