# VSS joined only through the substrate

With the LNA, the mirror's VCAS branch and the protection each in a p+ ring of
its own, LVS failed with Md's source "reaching the rest of its net only through
the well or substrate". Magic extracts the substrate as one node, but the
sign-off match refuses a device whose source meets its net only there, and on
silicon that path is the substrate's resistance in series with the mirror.

Fix: the rings are joined in met1 along the bottom of the core (clamp ring,
trigger rail, LNA ring, VCAS branch ring), and the centre column's VSS strap
is tied down to the LNA ring by a via stack. The layout fault removes that via
stack, and LVS catches it with the same message.
