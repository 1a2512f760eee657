# LNA ground through the guard ring's met1

The replica bench on the core extracted with resistance read -17.65 % at tt
and -15.69 % at ss_hot, with the LNA at 3.65 and 3.57 mA, against +1 % and
2.97 mA on the capacitance-only extraction (`make rc-check` on b343b8d's
layout).

The VSS strap of the LNA's centre column, which holds the sources of Md, Mr
and the centre dummies, was tied to the guard ring by one via stack with a
single cut a level, about 11 ohm on its own. The ring is 0.41 um of met1 and
met the rest of VSS only through an 81 um met1 strap along the bottom of the
core. The RC extraction read 47 ohm from the VSS label to Md's sources and
53 ohm to Mr's. About 0.34 mA of mirror current crosses it, so Md's source
sat about 16 mV above the VSS port where Ls returns, and M1 ran that much
harder. Capacitance-only extraction shows none of this.

Fix: the centre column's VSS is a met4 trunk from the bottom row up past the
ring, tied by a via3 array to a met3 pillar that rises into the MIM field's
met3 (VSS), which reaches the clamp's VSS bar through 66 um of met3. The
centre islands' source bars are taller than the others for more via3 to the
trunk. The ring's top edge joins the same met3, and the VCAS branch's ring,
Mv's source bar and Cb's bottom plate join it through a met3 column and band
of their own. The layout script prints lna_vss_ohm from the drawn geometry.
A 3.1 um trunk read 1.010 ohm and a 4.7 um one 0.666 ohm, and the RC replica
bench then reads +1.64 % at tt, +1.73 % at ss_hot and +2.23 % at ss_cold,
with the LNA at 2.94 to 2.96 mA (`signoff sim runs/rc_check.toml replica
--corner tt,ss_hot,ss_cold --samples 0 -j 3 --out build/rc_replica`). Read
the same way on both layouts, the effective resistance from the VSS port to
Md's sources falls from 52.9 to 9.70 ohm, and most of what is left lies
inside the island, as it does in every M1 island (doc/layout.md, "RC
check").
