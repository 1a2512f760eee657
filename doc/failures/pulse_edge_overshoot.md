# Pad overshoot on the pulse edge

With the decap in place the unpowered VDD still rose about 1.6 V/ns on the
edge of the +0.5 A pulse. The second inverter's output followed VDD before the
first inverter's did, so the clamp gate was pulled back down for a few ns. VDD
reached 2.09 V and the pad peaked at 3.1 V at tt against 2.7 V steady.

Fix: a 0.14 pF MIM from the first inverter's output to VDD and a 1.3 pF MIM
from the second inverter's output to VSS start the chain in its triggered
state, and the second inverter is weak up and strong down. The pad now peaks
within 10 mV of its steady level, and the ramp bench's gate peak stays at
0.07 V or less.
