# Trigger: the clamp's release fired the detector again

With the supply brought up in 1 us through 10 ohm, the second-pass trigger
turned the clamp on and never let go. On the extracted core of a69ab75 at tt
(`signoff sim signoff/umbgate.toml powerup tlp_powered --corner tt`, the
decks of the next revision) VDD sat at 37.1 % of its supply from 5 to 10 us,
the clamp gate at 0.855 V and the supply gave 88 mA. The powered +0.5 A pulse
run on to 3.13 us ended the same way, with VDD at 47.3 %.

The schematic shows the cycle. The clamp holds VDD near 0.84 V, where the
standard-Vt PMOS of the chain is barely on. When the timer runs out, n4 lifts
a little, the gate sags, and VDD jumps 0.4 to 0.8 V within a nanosecond. The
RC node, which had followed VDD down, now lags by 0.6 V, the detector fires
and empties the timer plate again.

## Attempt 1: a window at the release

Two low-Vt PMOS in series (gates n3 and a copy of n4 delayed by 50 ns) tied
the RC node to VDD from the end of the timer until 50 ns after n4 rose. The
release was final at tt, ss_cold and ff_cold, but VDD stayed at 42 % at
ss_hot and 37 % at ff_hot (`signoff sim signoff/umbgate.toml powerup --corner
tt,ss_cold,ss_hot,ff_hot,ff_cold --schematic`): with VDD held at 0.83 V, n4
rose only to 0.2 V. A low-Vt Xp4 made n4 rise, but then tt hung at 40 %. At
0.85 V n3 fell only to 0.37 V, so the two 2 um devices in series passed about
0.1 mA and moved the RC node 57 mV in the 6 ns that VDD took to step 0.4 V.

## Attempt 2: the RC node held for the whole on-time

One 8 um low-Vt PMOS (Xp9), gated by n4 delayed by 50 ns, ties the RC node to
VDD from 50 ns after the clamp turns on until 50 ns after it lets go. The
detector now only starts the timer, and with VDD stepping under Xp9 the node
rides the step. The power-up released at every corner, but the timer alone
now set the unpowered on-time, so it was first doubled to 26 segments. That
held VDD near 0.99 V for 1.1 us after a powered pulse at ss_cold, and a
ramp at ss_hot lifted the gate to 0.18 V because the slower timer node lagged
the supply by 0.2 V.

## Fix

Xp9 as in attempt 2, a low-Vt Xp4, a timer of 15 segments, and 48 kohm from
VDD to n4 that keeps Xp5 off on supply ramps (doc/esd_sizing.md, "Trigger").
On the schematic the unpowered on-time is 322 ns at ff_hot and 597 ns at
ss_cold, the ramp row reads 0.010 to 0.013 V, and every power-up releases
after one firing (`build/trig` scratch sweep of the benches above at the five
corners, schematic).
