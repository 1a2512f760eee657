# LNA current read as zero

The sparam bench first took the LNA current from the drop between M1's source
and the middle of the source coil. That drop is across the ideal inductor, so
it is zero at DC and the bench printed `ilna_ma = 0` while the LNA drew 3 mA.

Fix: the benches read the current across the load coil's series resistance
(`Rld`, 5.75 ohm, about 17 mV at 3 mA), whose value they take from the level
above with `.csparam`, so the two cannot drift apart.
