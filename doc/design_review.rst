Design review
=============

The plan was read for faults before any circuit existed (findings R1 to
R13), and a second reading of the plan added two cases (D1 and D2). Each
finding below is kept with the failing case that showed it, how serious it
is, what we changed, and the test or run that now covers it. Severity is *serious* where a row of the
specification would be missed, and *minor* where a figure reads a little off.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Replica mode at tt and ff_hot with TEST at 0.9 V and the cascode gates
       at VDD. M1's drain sits near 1.1 V while Mrc falls into triode, so the
       replica is off by 7 to 30 % and the LNA current is high.
     - serious
     - A wide-swing cascode bias VCAS, shared by M2, Mdc and Mrc, with Md
       cascoded, so M1, Md and Mr drains sit together. The M2 gate driver
       switches between VCAS and VSS.
     - The replica bench prints ``drain_gap_mv`` and ``mrc_margin_mv``, and
       the power, sparam and function benches print ``ilna_ma``, at every
       corner.
   * - R2
     - The 30-sample replica row at tt and ss_cold with L = 0.15 um gives 12 to
       18 % at 3 sigma before any systematic error.
     - serious
     - M1, Md and Mr share L = 0.25 um with 2 um fingers. The gm/ID script
       prints the expected 3 sigma from the kit's mismatch.
     - The locked replica row, 30 samples at each corner, and one 300-sample
       run at tt outside CI, recorded in doc/bias_design.md.
   * - R3
     - NF of the extracted core at ss_hot without gate resistance. The kit's
       nfet_01v8 has rgatemod = 0, so 5 um fingers contacted at one end add
       about 1 dB unseen.
     - serious
     - 2 um fingers contacted at both ends, and a 1 ohm gate resistance
       estimate in umbgate_analog that stays after drawing.
     - The noise bench includes ``Rgate``. NF with and without it is in
       doc/lna_design.md.
   * - R4
     - +0.5 A from pad to ground at ss_hot, counting only one rail, reads 3.6
       to 3.8 V once both rails are counted.
     - serious
     - Both ESD rails at 0.2 ohm at most, the clamp beside the diodes, and the
       clamp sized for 1.5 V at 0.5 A at ss_hot.
     - The tlp bench at every corner prints the diode, rail and clamp drops
       beside the peak.
   * - R5
     - Sizing the pad diodes from the plain models, which drop 1.0 to 1.1 V at
       0.5 A for any area.
     - serious
     - Plain diodes in the schematic, series resistance from the kit's ESD
       diode subcircuits in the level above, perimeter from a cited current
       density, capacitance charged to the pad budget.
     - The tlp bench with the estimate, and doc/esd_sizing.md.
   * - R6
     - The 10 us ramp at ss_hot with a 0.76 us detector. The RC node sits at
       the first inverter's trip point while VDD crosses 0.3 to 0.4 V.
     - serious
     - A 0.42 us nominal time constant and the first inverter's trip point
       below VDD/2.
     - The ramp bench at every corner prints ``vgate_max_v`` and the VDD at
       the gate's peak.
   * - R7
     - +0.5 A unpowered at ss_cold with a few pF on VDD. The rail outruns the
       trigger and the pad passes 3.6 V before the clamp turns on.
     - serious
     - supply_decap of 20 pF or more, and the third inverter sized for the
       ss_cold edge.
     - The tlp bench prints the peak time and the VDD peak at every corner.
   * - R8
     - Power-up with random register contents, or a key split by a reset,
       loads a mode from less than a whole key.
     - serious
     - RST_N clears every flop, and a match counts only after 18 new bits.
     - Not built yet. The decoder and its bench are listed in
       signoff/pending.
   * - R9
     - A 10 us ramp stepped at the RF rate takes about 28 minutes a corner.
     - serious
     - A 2 us ramp in coarse steps, fine steps only once the tone is on, and
       faults aimed at short benches.
     - .ci/run prints the time of each stage. The measured time is in
       README.md.
   * - R10
     - NF at ss_hot includes the 50 ohm load at 358 K and reads about 0.1 dB
       high.
     - minor
     - A noiseless load and the source resistor at 290 K.
     - tests/test_post.py runs a matched attenuator of L dB through the noise
       measurement and reads NF = L dB.
   * - R11
     - The first NF budget put 1.2 dB on Lg and 1.0 dB on M1, which does not
       add up at input Q 3.
     - minor
     - The budget is kept in noise factor, resistive terms scaled by T/290.
     - doc/lna_design.md records the noise contributions of the noise bench.
   * - R12
     - Replica mode at ss_cold with a transmission gate in the 150 uA path.
       Neither half is on at 0.75 to 0.9 V.
     - serious
     - No switch in the replica current path. Mrc's drain goes straight to
       TEST and Mr is switched at its gate.
     - The replica row at ss_cold. TEST leakage in normal mode at ff_hot is
       in doc/bias_design.md.
   * - R13
     - The drawn core judged only under kind models, which runs no DRC or
       LVS.
     - minor
     - The core gets its own configuration of kind analog.
     - Not built yet. The core layout is listed in signoff/pending.
   * - D1
     - A tester on its own 32 MHz timebase changes TDI near the sampling edge,
       so a bit is lost or doubled and the key never matches. A good die is
       then rejected.
     - serious
     - The tester supplies CLK and changes TDI on its falling edge, which the
       decoder's port table and the test procedure must state, with TDI's
       input delay constrained to match.
     - Not built yet. The rule is listed with the decoder in signoff/pending.
   * - D2
     - The pad metal (about 35 fF) is in no block, so once the core is drawn
       the extracted NF and S11 runs would miss it and S11 could read about
       0.2 dB better than the pad really is.
     - serious
     - A 35 fF capacitor from PAD to VSS stays in umbgate_analog after
       drawing, listed with the estimates that stay.
     - The noise bench prints ``pad_cap_ff``, all that loads the pad except
       the gate coil, and the project's own row ``pad_capacitance`` in
       signoff/umbgate.toml holds it to the 250 fF budget at every corner.
       A copy of the tt sparam deck without the 35 fF read a worst S11 of
       -11.50 dB against -11.84 dB with it (schematic). The match was tuned
       with the pad metal present, so here its loss reads worse, not better,
       and either way the netlist must carry it.
