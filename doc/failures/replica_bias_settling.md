# Replica read 20 % high on an unsettled gate

The first replica run at tt read +20.6 % with the LNA at 2.48 mA. The bench
switched LNA_OFF low at 10 ns, and M1's gate, behind the 16 kohm Rb and the
DC block, had not settled by the 250 to 300 ns measurement window.

Fix: the replica bench holds LNA_OFF low from the operating point and enters
replica mode at 1 ns, so only the Mr gate switch moves. Power-up settling is
left to the function bench, which waits 1 us after the ramp.
