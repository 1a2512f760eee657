# CASG label off its wire

After the M1 gate straps were moved outwards, LVS found M2's gates on an
unnamed net and the CASG port on none. The CASG label was placed at the M1
gate strap's x, which no longer lay on the met2 CASG bus, so the label landed
off the bus and the bus kept no port.

Fix: the label takes its place from the CASG bus itself, and the script now
stops if any label lies on no shape of its metal.
