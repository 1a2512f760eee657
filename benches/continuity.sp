umbgate pad diode continuity, unpowered
.include ../circuits/umbgate_analog.sp
.option num_threads=1

* UNPOWERED DIE
* The tester holds every other pin near 0 V and forces the pad current, so each
* diode group is read through its series resistance alone.
* Pins held by ideal sources left the operating point without a solution,
* so each pin goes to ground through a driver resistance.
.param ipad=100u
Ipad 0 pad {ipad}
Rsupply vdd 0 0.5
Riref iref 0 1k
Rtest test 0 1k
Rreplica replica_en 0 1k
Rlna_off lna_off 0 1k
Rload rfout 0 50
Xdut pad rfout vdd 0 iref test replica_en lna_off umbgate_analog

.control
* current into the pad: Dp into VDD
op
let dp_forward_v = v(pad)
echo "dp_forward_v = $&dp_forward_v"

* current out of the pad: Dn from VSS
alterparam ipad=-100u
reset
op
let dn_forward_v = -v(pad)
echo "dn_forward_v = $&dn_forward_v"
.endc
.end
