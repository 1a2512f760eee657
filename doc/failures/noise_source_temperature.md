# Noise source read 27 K hot

The first noise bench set the 50 ohm source resistor to 290 K with an instance
`temp=16.85` while the rest of the circuit stayed at the corner temperature. At
tt the source's own noise at the EMF came out as 317 K, so every NF read low by
about 0.4 dB (2.01 dB from the per-device summary against 2.39 dB from the
input-referred density of the same run).

Cause: signoff runs ngspice with `ngbehavior=hsa`, and with the kit's models
loaded an instance `temp` on a resistor is taken as an offset from the circuit
temperature (27 + 16.85 C). A plain deck without the kit reads it as absolute,
so the unit tests did not show it.

Fix: the source and the load are both `noisy=0`, and the measurement adds the
source's 290 K noise itself (`NF = 1 + added / 4 k T0 Rs`). The matched
attenuator cases in tests/cases use the same convention and still read NF = L.
