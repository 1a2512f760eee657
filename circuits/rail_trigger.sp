* rail_trigger

.subckt rail_trigger VDD VSS GATE

* RC DETECTOR
Xr VDD rc VSS sky130_fd_pr__res_high_po w=0.69 l=271 $ 128 kohm, 0.42 us with the MIM below
Xc rc VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF

* INVERTER CHAIN
* The first stage trips near 0.35 of VDD, so the RC node stays above it while
* a slow supply ramp crosses 0.3 to 0.5 V.
Xp1 n1 rc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.25 for off current
Xn1 n1 rc VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x the PMOS, trip point low
Xp2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak, charges Xc2 on a slow ramp
Xn2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ beats the coupling of Xp3's gate to VDD
Xp3 GATE n2 VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=40 ad=58 as=60.9 pd=223 ps=234 $ clamp gate up in about 1 ns, L 0.25 for off current
Xn3 GATE n2 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=11.6 pd=33.5 ps=44.6 $ holds the clamp off when powered

* START-UP BIAS
* An unpowered rail rises about 2 V/ns on the pulse edge, faster than the
* chain settles. These plates start n1 high and n2 low, so the clamp gate
* follows VDD from the first volt instead of lagging it by a few ns.
Xc1 n1 VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.14 pF, 4x the load on n1
Xc2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, 3x the gate of Xp3

* UNPOWERED HOLD
Xrg GATE VSS VSS sky130_fd_pr__res_high_po w=0.69 l=105 $ 50 kohm, clamp off with no supply

.ends
