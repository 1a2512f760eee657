# Hold stage kept the clamp on during the supply ramp

The first hold stage for the clamp's on-time put a resistor in series with the
second inverter's PMOS and a plate from its output to VSS, and kept the 0.14 pF
start-up plate on the detector inverter's output. On the 10 us ramp to 1.98 V
the clamp gate reached 0.50 V at tt and 0.72 V at ss_hot against the 0.3 V
limit (`ngspice -b` on a scratch deck of the protection alone, schematic).

Below about 0.6 V of supply the start-up plate holds the detector inverter's
output high, so the slow node stays empty. When the chain comes alive near
0.6 V the PMOS, barely on at that supply, needs about 1 us to fill the plate,
and the clamp gate follows VDD meanwhile. With the start-up plate moved past
the slow node the gate still reached 0.33 V at tt and 0.69 V at ss_cold,
because the PMOS alone could not keep the plate charged below 0.6 V.

Fix: the hold node is filled by its resistor alone, straight from VDD, so it
follows a slow ramp as closely as the RC node does, and an NMOS empties it when
the detector fires. The start-up plate sits on the inverter after the hold
node. The ramp bench reads the same gate peaks as before the change.
