# M1 drain drawn in two halves

The first LVS run of the LNA arrays found one nfet more in the layout than in
the schematic. M1 and M2 are drawn as a left and a right half around the
column that holds Md, Mr, Mdc and Mrc, and each half's met4 straps joined M1's
drain to M2's source only within that half. The node x was two nets, so the
two halves did not merge into one M1 and one M2.

Fix: a met5 bar over the top M1 row joins every x strap of both halves through
via4. LVS then matched.
