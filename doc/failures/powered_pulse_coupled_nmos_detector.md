# Powered pulse: a capacitively coupled NMOS detector fired at 2.6 V

Attempt 2 kept the RC detector and added an edge detector: a 0.2 pF MIM from
VDD to a node held at VSS by a long NMOS (about 10 ns), sensed by a 4 um NMOS
against 29 kohm, with a buffer driving a 24 um discharge of the hold plate
and a 16 um pull-down on n4. The NMOS threshold of the kit's nfet_01v8 is
near 0.6 V at this current, so the node had to reach 0.8 V, and VDD was at
2.8 V when the clamp turned on. The pad reached 4.28 V at tt
(`signoff sim signoff/umbgate.toml tlp_powered --corner tt --schematic`).

Fix taken forward: sense with a low-Vt PMOS on the RC node itself, which
needs no extra plate.
