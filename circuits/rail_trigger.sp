* rail_trigger

.subckt rail_trigger VDD VSS GATE rc

* RC DETECTOR
* Straight segments joined in metal, as drawn. With each segment's end
* resistance the 13 come to about 125 kohm, 0.42 us with the plate below.
Xr1 VDD r1 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xr8 r7 r8 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xr9 r8 r9 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xr10 r9 r10 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xr11 r10 r11 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xr12 r11 r12 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xr13 r12 rc VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xc rc VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF

* DETECTOR
* A low-Vt PMOS against a resistor fires once VDD runs about 0.55 V ahead of
* the RC node at tt, whatever the supply. That catches a pulse with the supply
* up, while a 10 us ramp leads the node by only tau times the slope (0.11 V at
* most). The resistor, not a transistor, holds n1 low so that n1 stays low at
* any supply on the ramp.
Xp1 n1 rc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 0.5 keeps its off current near 0.13 uA at ff_hot
* Magic extracts a 0.35 um segment as the kit's fixed-width res_high_po_0p35,
* which reads 11 % above the generic model at the same length. At l 17.725 it
* gives the 20.2 kohm of the generic w 0.35, l 19.8 segment at tt.
Xd1 n1 d1 VSS sky130_fd_pr__res_high_po_0p35 l=17.725 $ three narrow segments, about 60 kohm
Xd2 d1 d2 VSS sky130_fd_pr__res_high_po_0p35 l=17.725
Xd3 d2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=17.725

* DETECTOR BUFFER
Xp7 n1b n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, holds n1b high on a ramp below 0.6 V
Xn7 n1b n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips low, light load on n1
Xp8 f n1b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives Xn2 and Xn6, L 0.25 for off current
Xn8 f n1b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HOLD TIMER
* Fifteen of the detector's segments (about 145 kohm) and the same plate. The
* plate starts empty on an unpowered rail, and Xn2 empties it while the
* detector sees a pulse with the supply up. The resistor alone refills it, so
* the clamp stays on for about 300 ns at ff_hot and longer elsewhere. With no
* transistor in the refill path the node follows a slow supply ramp as
* closely as the RC node does.
Xt1 VDD t1 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xt2 t1 t2 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xt3 t2 t3 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xt4 t3 t4 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xt5 t4 t5 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xt6 t5 t6 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xt7 t6 t7 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xt8 t7 t8 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xt9 t8 t9 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xt10 t9 t10 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xt11 t10 t11 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xt12 t11 t12 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xt13 t12 t13 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xt14 t13 t14 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xt15 t14 hold VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xch hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, starts empty on an unpowered rail
Xn2 hold f VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=11.6 as=12.76 pd=45.8 ps=50.38 $ empties a full plate within the detector pulse with the supply up

* INVERTER CHAIN
* With the supply up the plate starts full, so Xn6 pulls n4 down straight from
* the detector and the timer takes over once it is empty. The clamp holds a
* supply behind 10 ohm near 0.8 V, so the PMOS that lets n4 rise is low-Vt.
Xp3 n3 hold VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.25 for off current
Xn3 n3 hold VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x the PMOS, trips near 0.37 of VDD
Xp4 n4 n3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lets go of the clamp with VDD held near 0.8 V
Xn4 n4 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ beats the coupling of Xp5's gate to VDD
Xn6 n4 f VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=8.12 pd=26.48 ps=30.9 $ 6x Xp4, overrides it while the plate empties
Xp5 GATE n4 VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=40 ad=58 as=60.9 pd=223 ps=234 $ clamp gate up in about 1 ns, L 0.25 for off current
Xn5 GATE n4 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=11.6 pd=33.5 ps=44.6 $ holds the clamp off when powered

* START-UP BIAS
* An unpowered rail rises about 2 V/ns on the pulse edge, faster than the
* chain settles. The empty timer plate and these two plates start n3 high and
* n4 low, so the clamp gate follows VDD from the first volt. On a supply ramp
* of microseconds the chain is still in weak inversion at 0.6 to 0.8 V, so
* 48 kohm from VDD lifts n4 with a 60 ns lag and keeps Xp5 off.
Xc3 n3 VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.14 pF, 4x the load on n3
Xc4 n4 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, 3x the gate of Xp5
Xu1 VDD u1 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xu2 u1 u2 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xu3 u2 u3 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xu4 u3 u4 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xu5 u4 n4 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8

* RELEASE
* The clamp's release lifts VDD within nanoseconds, far ahead of the RC node,
* and would fire the detector again. Xp9 ties the RC node to VDD from about
* 50 ns after n4 falls until 50 ns after it rises, so the node rides that step
* and the release is final. The timer sets the on-time; the detector only
* starts it, and a supply still rising after a release starts it afresh from
* the higher level.
Xp9 rc n4d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, works with VDD held near 0.8 V
Xl1 n4 l1 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xl2 l1 l2 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xl3 l2 l3 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xl4 l3 l4 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xl5 l4 n4d VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xcl n4d VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, about 50 ns behind n4

* UNPOWERED PULL-DOWN
* About 48 kohm, holds the clamp off with no supply
Xg1 GATE g1 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xg2 g1 g2 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xg3 g2 g3 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xg4 g3 g4 VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
Xg5 g4 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=19.8

.ends
