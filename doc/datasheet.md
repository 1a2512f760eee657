# umbgate datasheet

umbgate is the 2.4 GHz receive input of a Bluetooth Low Energy
microcontroller on SKY130 (sky130A). It holds the RF pad with its ESD
protection, an inductively degenerated cascode LNA biased at 3 mA, the bias
mirror with a 1:20 replica of the input device, a test mux and a test-mode
decoder. The protection and the LNA are sized together, because the pad
capacitance costs more noise figure than the amplifier does. A tester with no
RF instrument screens each die through the supply current, the replica
current on TEST and the leakage with the LNA off (doc/test_procedure.md).

## Block diagram

```
   VDD ──┬──────────────┬──────────────────────────────────── Ld 3.9 nH (Q 8) ─┐
         │  rail_trigger ─► rail_clamp, supply_decap (VDD to VSS)              │
        Dp                                                                    M2 ◄─ VCAS or VSS
         │                                                                     │
  PAD ───┼── Lg 7.75 nH (Q 15) ─ Cdc ─ Rgate ─ M1 gate ◄── Rb ◄── bias switch  │── C1, C2 ── RFOUT
         │                               M1 source ── Ls 0.5 nH (Q 15) ── VSS  │
        Dn                                                                    M1
         │
   VSS ──┘        IREF ──► bias_mirror: Md, Mdc, VCAS, replica Mr, Mrc ──► TEST

   CLK, RST_N, TDI ──► test_decoder ──► REPLICA_EN, LNA_OFF ──► test_mux
```

The diodes, trigger, clamp, decap, M1, M2 and the mirror are one drawn core
(doc/umbgate_core_layout.png, 262.5 by 131.6 um). The coils, the DC block,
the divider, the test mux and the decoder are outside it.

![Core layout](umbgate_core_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| PAD | inout | RF input, 50 ohm source. DC-free: only the protection diodes touch it |
| RFOUT | output | RF output into 50 ohm, DC blocked |
| VDD | supply | 1.62 to 1.98 V, 1.8 V nominal |
| VSS | supply | ground and substrate |
| IREF | input | 150 uA reference current sunk into the mirror |
| TEST | inout | replica current out in replica mode, with the pin held at 0.9 V |
| CLK | input | test clock, 32 MHz, supplied by the tester |
| RST_N | input | active-low reset of the decoder |
| TDI | input | serial test word, changed on CLK's falling edge |

TEST, IREF, CLK, RST_N and TDI have no ESD protection. They are internal pins
of the microcontroller and must reach a package pin only through the
microcontroller's own protected pads and logic. Only PAD is protected.

## Operating modes

| Mode | Entered by | LNA | TEST | PAD |
|---|---|---|---|---|
| normal | reset, or a word with mode 00 or 11 | on, 3 mA | leakage only | RF input |
| replica | a word with mode 01 | on, 3 mA | 150 uA at 0.9 V | RF input |
| LNA off | a word with mode 10 | off: bias switch open, M1 and M2 gates at VSS | leakage only | free for a forced leakage reading |

## Test-mode protocol

The decoder samples TDI on each rising edge of CLK through a two-flop
synchroniser into an 18-bit shift register. A word is the key 0xA5C3, most
significant bit first, followed by the two mode bits. The tester supplies
CLK, changes TDI on its falling edge, and leaves two idle cycles after RST_N
rises. The mode takes effect at the third rising edge after the last mode
bit, and holds until the next word or a reset. A match counts only once 18
new bits have entered since reset or since the last match. REPLICA_EN and
LNA_OFF are registered and never high together. RST_N clears every flop at
once and is released through two flops. The protocol, the bench and the flow
are described in doc/decoder.md.

## Electrical characteristics

Conditions: the five corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C),
ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C) and ff_cold (1.98 V, -40 C),
with resistors and capacitors high at ss and low at ff; IREF 150 uA; 50 ohm
source and load. Minimum and maximum are over the five corners and typical is
tt. Every figure below is simulated, none is measured.

Source "extracted" means the drawn core extracted by Magic (capacitance only)
with the coils, DC block, divider and test mux on the schematic; "model" means
umbgate/model.py with its parameters from that corner's block runs. The RF,
pulse, ramp, leakage, replica, model and decoder figures come from the
whole `signoff run signoff/umbgate.toml` of the clean-clone CI run of
revision 5720ade named in the README. The plots come from
`make datasheet-plots` and `make model-sweep` on revision 5ee5940, whose
circuits and layout are those of 5720ade. The test-mode figures are from the
same CI run, and the continuity figures and the 300-sample replica rows from
the runs named in their section, some of them on earlier layouts. The
protection table's pulse, powered-pulse, ramp and leakage rows are from the
clean-clone CI run of e92777f, on the trigger's third pass; its two long-pulse
rows are from the schematic run named in doc/esd_sizing.md, "Clamp on-time",
because the extracted core was not rerun on that bench.

### RF, normal mode

| Parameter | Min | Typ | Max | Unit | Specification | Source |
|---|---|---|---|---|---|---|
| Noise figure at 2.44 GHz, at the pad | 1.81 | 2.45 | 3.04 | dB | at most 5.0 | extracted |
| S21 at 2.44 GHz | 13.43 | 14.58 | 14.87 | dB | at least 11 (own 12.5) | extracted |
| Least S21, 2.40 to 2.48 GHz | 13.06 | 14.47 | 14.53 | dB | own, at least 12.0 | extracted |
| Worst S11, 2.40 to 2.48 GHz | -19.49 | -15.99 | -13.37 | dB | at most -7 (stretch -10) | extracted |
| S22 at 2.44 GHz | -18.8 | -18.8 | -8.1 | dB | | extracted |
| Least Rollett K, 0.1 to 30 GHz | 3.41 | 4.10 | 4.83 | | at least 1 | extracted |
| Greatest abs(delta), 0.1 to 30 GHz | 0.9933 | 0.9936 | 0.9938 | | at most 1 | extracted |
| IIP3, two tones near 2.44 GHz | | -1.39 | | dBm | stretch, at least -10, tt only | extracted |
| Transient gain, powered up from zero | 13.37 | 14.52 | 14.83 | dB | at least 11 | extracted |
| LNA current | 2.955 | 2.974 | 2.991 | mA | 3 mA | extracted |
| Supply power at 1.8 V | | 5.76 | | mW | at most 12, tt only | extracted |
| Pad capacitance besides the gate path | 572 | 635 | 699 | fF | own budget 250, missed | extracted |

### Protection

| Parameter | Min | Typ | Max | Unit | Specification | Source |
|---|---|---|---|---|---|---|
| Peak pad voltage, +0.5 A, 100 ns, 10 ns rise, unpowered, nothing on VDD but the block's own decap | 3.02 | 3.20 | 3.39 | V | at most 3.6 | extracted |
| Peak pad voltage, -0.5 A, 100 ns, 10 ns rise, unpowered, nothing on VDD but the block's own decap (magnitude) | 3.12 | 3.20 | 3.26 | V | at most 3.6 | extracted |
| Plateau current of those pulses | 0.508 | 0.512 | 0.516 | A | own, at least 0.5 | extracted |
| Peak pad voltage, +0.5 A, VDD at its supply through 10 ohm | 3.61 | 3.89 | 4.17 | V | own, at most 3.6, missed at every corner | extracted |
| Peak pad voltage, -0.5 A, VDD at its supply through 10 ohm (magnitude) | 3.12 | 3.20 | 3.26 | V | own, at most 3.6 | extracted |
| Clamp gate during a 10 us ramp to 1.98 V | 0.012 | 0.014 | 0.015 | V | at most 0.3 | extracted |
| Trigger time constant | 0.253 | 0.432 | 0.555 | us | | extracted |
| Clamp and trigger leakage, IREF at 0 | 0.0018 | 0.0076 | 0.545 | uA | at most 1 | extracted |
| Clamp on-time under a 1 us pulse of +0.5 A | 321.7 | 441.6 | 597.3 | ns | own, at least 240 | schematic, `make long-pulse` |
| Time the pad stays under 3.6 V in that pulse | 303.6 | 381.7 | 544.9 | ns | | schematic, `make long-pulse` |

Capacitance added on VDD outside the block, as the rest of a
microcontroller's rail adds, and a rise time shorter than 10 ns can each take
the unpowered positive peak above 3.6 V at ss_cold.

### Replica and model

| Parameter | Min | Typ | Max | Unit | Specification | Source |
|---|---|---|---|---|---|---|
| Replica error, mean - 3 sigma and mean + 3 sigma, 30 samples | -10.68 | -9.11 to +10.06 | +11.58 | % | within 15 | extracted |
| Replica error, 300 samples at ss_cold | -8.89 | | +12.09 | % | | extracted, the replica-300 run at ss_cold |
| Replica error, 300 samples at tt and ff_cold, earlier LNA array | -9.73 | -8.26 to +10.24 | +11.43 | % | | extracted, `make replica-300` |
| Model NF minus transistor NF at 2.44 GHz | 0.0019 | 0.0035 | 0.0052 | dB | within 0.5 | model |
| Model NF at 2.44 GHz | 1.81 | 2.45 | 3.05 | dB | own, at most 5.0 | model |
| Model S21 at 2.44 GHz | 13.32 | 14.47 | 14.80 | dB | own, at least 11 | model |
| Model worst S11, 2.40 to 2.48 GHz | -20.08 | -16.00 | -13.51 | dB | own, at most -7 | model |

### Test-mode level

The testmode bench (benches/testmode.sp) drives CLK, RST_N and TDI through
50 ohm with 1 ns edges into the level umbgate, where the synthesised decoder
runs as kit cells in transistors with the extracted core. It resets the
decoder, then loads the replica, LNA-off and normal words in turn. CLK is
stopped low after each word, so every current below is read with the clock
stopped, as the test procedure requires. Figures from the clean-clone CI
run of revision 5720ade (extracted core, decoder as transistors, no
mismatch); the pad voltages at the foot are from the first layout:

| Parameter | Min | Typ | Max | Unit | Own row |
|---|---|---|---|---|---|
| Mode errors over the sequence | 0 | 0 | 0 | | at most 0 |
| TEST current at 0.9 V, replica mode | 150.10 | 150.26 | 150.43 | uA | |
| Replica error through the decoder, no mismatch | +0.58 | +1.05 | +1.61 | % | within 15 |
| VDD current, LNA off, IREF on | 222.4 | 228.7 | 234.2 | uA | at most 500 |
| VDD current, LNA off, IREF at 0 | 0.024 | 0.032 | 0.632 | uA | at most 1 |
| Pad current, pad at 0 V, LNA off, IREF at 0 | -0.299 | +0.020 | +0.908 | nA | within 100 |
| LNA current after the normal word | 2.945 | 2.974 | 2.991 | mA | 2.7 to 3.3 |
| Pad voltage at +100 uA, unpowered (Dp) | 0.517 | 0.701 | 0.900 | V | |
| Pad voltage at -100 uA, unpowered (Dn), magnitude | 0.527 | 0.661 | 0.780 | V | |

The pad voltages come from the continuity bench (benches/continuity.sp, run
by `make test-limits`). The production limits derived from these figures and
the model are in doc/test_limits.md.

### Test-mode decoder

| Parameter | Value | Limit | Source |
|---|---|---|---|
| Failed checks of the self-checking bench | 0 of 55,613 | 0 | Icarus, RTL |
| Outputs unknown after reset | 0 | 0 | Icarus, RTL |
| Worst setup slack, slow and fast libraries, 5 % derate | 10.27 ns | at least 0 | routed, OpenSTA |
| Worst hold slack, slow and fast libraries, 5 % derate | 0.109 ns | at least 0 | routed, OpenSTA |
| Detailed-route violations | 0 | 0 | routed |
| Cell area | 1,554 um2 | | routed |

## Curves

S21 (solid) and S11 (dashed) around the band, and the least K to 30 GHz, at
the five corners (extracted):

![S-parameters](datasheet_sparam.png)

![Stability](datasheet_stability.png)

Noise figure at the pad over the band (extracted):

![Noise figure](datasheet_noise.png)

Pad voltage under the +0.5 A and -0.5 A pulses, unpowered (extracted):

![Pulses](datasheet_pulses.png)

Gain, NF and worst S11 against the LNA current and against the pad
capacitance, from the model:

![Model against bias](model_bias.png)

![Model against pad capacitance](model_pad.png)

## Protection with the supply up

The pad diodes and the rail clamp protect the pad whether the die is powered
or not. Unpowered, under the conditions of the protection table, the pulse
rows hold at every corner (3.39 V worst against 3.6 V at 0.5 A). With the
supply up, the trigger fires once the pulse lifts
VDD about 0.55 V above the level its RC node holds, and the clamp turns on
once VDD peaks at 2.5 to 2.8 V. A +0.5 A pulse then takes the pad to 3.61 to
4.17 V, above the 3.6 V aim at every corner, so a powered pad is protected
to a lower current than an unpowered one; a -0.5 A pulse stays at 3.26 V or
less. The VDD rail of the die sees up to 2.81 V during a +0.5 A pulse
powered, and the supply's own source resistance (10 ohm in the bench) sets
how much of the pulse it takes. After the pulse the clamp holds the supply
near 1 V for the timer's on-time and then lets go, and VDD is back above
95 % of its supply within 3 us of the pulse at every corner (extracted core,
tlp_powered bench).

## Power-up

The rail clamp watches how fast VDD rises, so the supply's ramp decides
whether it fires. The figures are from the extracted core at the five
corners (powerup bench and `make supply-events`, doc/esd_sizing.md).

| Supply event | Clamp | Effect on the supply |
|---|---|---|
| Linear ramp to 1.98 V in 5 us or slower | stays off, gate at most 0.030 V | none |
| Exponential to 1.98 V, time constant 2.17 us | stays off, gate at most 0.053 V | none |
| Ramp to the supply in 1 us through 10 ohm | fires once (twice at ss_hot) for 0.12 to 0.47 us, then lets go | VDD above 95 % by 0.98 us, as the ramp ends |
| Ramp to the supply in 1 us through 0.5 ohm | fires once and lets go | up to 0.60 A from the supply (ss_cold), back above 99.9 % by 5 us |
| Dip to 0.3 V for 5 us, 1 us edges | fires at tt and ss_hot, not at ss_cold or ff_cold | back above 99.8 % within 5 us of the return |
| +0.5 A discharge, supply through 10 ohm | fires once or twice, then lets go | near 1 V during the on-time, above 95 % within 3 us |

Ramps between 1 and 5 us were not run, so a supply that rises in less than
5 us should allow for the clamp drawing up to 0.6 A for up to 0.5 us. A
current-limited regulator was not run. One that limits below the clamp's
draw and still rises faster than about 1 V/us could see the clamp fire
again after each release, so the supply should ramp in 5 us or more, or
deliver at least 0.6 A.

## Stretch rows and open items

The stretch rows are met: worst S11 -13.37 dB against -10 dB, and IIP3
-1.39 dBm against -10 dBm at tt. The project's own pad capacitance budget of
250 fF is missed at every corner (572 to 699 fF), because the diode ladders
are drawn for the pulse rows with honest resistances. The receive path is
tuned with that pad in place, and S21 at ss_hot has 2.4 dB of margin over
11 dB, 13.06 dB at worst over the band. The model's bias window is then 1.84
to 4.94 mA, wide enough for the replica alone to prove the bias, but the
test procedure and its limits (doc/test_procedure.md, doc/test_limits.md)
still screen it through the supply current and have not been rederived. The powered positive pulse row is missed as above.
The transmit/receive switch is not built yet.
