# Powered pulse: the low-Vt detector fires at 2.55 V

Attempt 3 is the present trigger. A pfet_01v8_lvt (8 um, L 0.5) from VDD,
gated by the RC node, drives n1 against 60 kohm of narrow res_high_po, so it
fires once VDD leads the node by about 0.4 V. A buffer (low-Vt pull-up, so
n1b stays high on a slow ramp) drives a 40 um discharge of the hold plate
and a 24 um pull-down on n4 that bypasses the timer.

The clamp now turns on with VDD at 2.39 to 2.70 V. The powered peak is
within 0.1 to 0.2 V of the unpowered one, which the level's Rdp of 3.5 ohm
already puts above 3.6 V. Figures from `signoff sim signoff/umbgate.toml
tlp_powered --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --schematic`:

| Corner | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Powered peak (V) | 4.193 | 4.323 | 4.055 | 3.982 | 4.282 |
| Unpowered peak, tlp (V) | 4.088 | 4.254 | 4.035 | 3.934 | 4.120 |
| VDD peak, powered (V) | 2.553 | 2.567 | 2.425 | 2.559 | 2.696 |
| Powered peak with Rdp 2 ohm (V) | 3.776 | 3.980 | 3.496 | 3.596 | 4.063 |

The last row is a scratch rerun of the same decks with Rdp set to 2 ohm, the
figure expected once the diode ladders are redrawn. It still misses at tt,
ss_cold and ff_cold, because the peak sits on the edge, where VDD has risen
0.6 to 0.9 V before the clamp conducts.

Also seen on the way: with only 16 um discharging the plate, the detector let
go at ff_hot before the plate was empty, the hold node stopped at 0.46 V
against a 0.47 V trip, and the pad reached 4.51 V. The 40 um discharge
brought it back to 3.98 V.

Left open: a 16 um detector PMOS takes about 0.1 V off the powered peak at
tt (3.65 V with Rdp 2 ohm) for another 0.13 uA at ff_hot. A faster path to
the clamp gate, past the 1.3 pF start-up plate on n4, is the larger lever.

With the redrawn ladders in the layout (level estimates Rdp 2.0, Rdn 4.35,
Rbus_vdd 0.15, Rbus_vss 0.1 ohm) and the trigger drawn, the clean-clone CI
run of revision b343b8d reads on the extracted core:

| Corner | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Powered peak (V) | 3.872 | 4.064 | 3.599 | 3.654 | 4.149 |
| Unpowered peak, tlp (V) | 3.196 | 3.392 | 3.120 | 3.024 | 3.303 |
| VDD peak, powered (V) | 2.652 | 2.649 | 2.516 | 2.625 | 2.779 |

The row is met at ss_hot only. It stays in signoff/pending with these
figures.
