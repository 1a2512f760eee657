Design review
=============

The plan was read for faults before any circuit existed (findings R1 to
R13), and a second reading of the plan added two cases (D1 and D2). The
first cut was then read with its figures in hand (F1 to F7), and the plan for
the drawn core, the model and the test-mode level was read again (G1 to G5).
Deriving the production limits found P1, and a reading of the test procedure
and the datasheet found P2. A review of the built design (H1 to H12) is
being closed in parts: the protection's findings H7, H8, H11 and H12 and
the LNA's H6, H9 and H10 are below, and H1 to H5 are still open. A review
of the protection's second pass found H13 and H14, and a review of the plan
for its third pass found U1 to U6. Each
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
     - The locked replica row, 30 samples at each corner, and 300-sample runs
       at tt, ss_cold and ff_cold outside CI (``make replica-300``), recorded
       in doc/bias_design.md.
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
     - Plain diodes in the schematic, perimeter from a cited current density,
       capacitance charged to the pad budget. The series resistance first
       came from the kit's ESD diode subcircuits, and now from the drawn
       geometry (G1).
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
     - The core gets its own configuration of kind analog,
       signoff/umbgate_core.toml, with the ramp row on the core alone.
     - ``signoff run signoff/umbgate_core.toml`` (DRC in both decks, LVS,
       extraction, the ramp row at five corners), with the layout fault
       tests/faults/layout_mirror_tie_via.patch caught by LVS.
   * - D1
     - A tester on its own 32 MHz timebase changes TDI near the sampling edge,
       so a bit is lost or doubled and the key never matches. A good die is
       then rejected.
     - serious
     - The tester supplies CLK and changes TDI on its falling edge, as the
       port tables of doc/decoder.md and doc/datasheet.md and the test
       procedure state. flow/test_decoder.sdc sets TDI's and RST_N's input
       delay to 1 to 5 ns after CLK falls.
     - The decoder bench drives TDI on the falling edge, the flow row
       logic_setup times TDI's half-cycle path (10.27 ns of slack), and the
       testmode bench shifts every word that way through the
       transistor-level decoder at every corner.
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
   * - F1
     - The replica row at ff_cold read 12.46 % from 30 samples, whose sigma is
       itself uncertain by about 13 %.
     - serious
     - 300-sample runs at tt, ss_cold and ff_cold. On the extracted core
       they read 10.2, 11.8 and 11.4 % (8.9, 9.5 and 10.7 % on the
       schematic), under 13 %, so the devices were kept. Md and Mr sit at
       the centre of M1's array in islands of their own, with dummies.
     - ``make replica-300`` on the extracted core, recorded in
       doc/bias_design.md, and the replica row on the extracted core at
       every corner.
   * - F2
     - Clamp and diodes on one VSS, LNA bodies on another, both tapping the
       substrate, so extraction shorts them or bypasses the rail estimate.
     - serious
     - One VSS in the core. The 0.2 ohm VSS rail estimate sits between the
       core's VSS and the chip ground, and the source coil returns to the
       core's VSS.
     - LVS of the core, and the tlp bench's ``rail_drop_v``.
   * - F3
     - A sweep to 12 GHz cannot see K fall below 1 where M1 and M2 still have
       gain.
     - serious
     - The sparam bench sweeps 0.1 to 30 GHz and prints the frequency of the
       least K.
     - The stability rows over the wider sweep, with ``k_min_freq_ghz``, and
       the unit tests of ``rfmeasure.k_min_frequency``.
   * - F4
     - A die whose LNA does not turn off still draws 3 mA, which buries the
       leakage screen.
     - serious
     - The testmode bench enters LNA-off mode through the decoder and reads
       the supply current with IREF on (mirror and VCAS branches only) and
       with IREF at 0, and the pad current with the pad held at 0 V.
     - Rows testmode_lna_off (at most 500 uA), testmode_off_leakage (at most
       1 uA) and testmode_pad_leakage (within 100 nA) at every corner, and the
       LNA-off steps of doc/test_procedure.md.
   * - F5
     - benches/mode_pins.sp included the kit's cells by an absolute path.
     - minor
     - The include is gone. signoff supplies the kit cells by name.
     - ``make bench-replica`` and ``make bench-function`` run by hand at tt.
   * - F6
     - TEST, IREF, CLK, RST_N and TDI are unprotected if bonded out.
     - minor
     - doc/datasheet.md and doc/test_procedure.md state that they are
       internal pins, to reach a package pin only through the
       microcontroller's own protected pads.
     - None beyond the datasheet, as planned.
   * - F7
     - The trigger released the clamp 143 ns into a +0.5 A pulse at ff_cold,
       23 ns after the flat top.
     - serious
     - A hold timer of its own (a second res_high_po chain and plate, emptied
       by an NMOS when the detector fires and refilled by the resistor
       alone) keeps the clamp on after the detector lets go. See
       doc/esd_sizing.md and doc/failures/hold_timer_ramp.md.
     - ``make long-pulse`` at every corner, recorded in doc/esd_sizing.md,
       and the tlp and ramp rows.
   * - G1
     - The positive pulse on the drawn core with four 10 um stripes, whose
       contacts alone carry about 5 ohm.
     - serious
     - The diodes are sized by contact count and well gap: 14 p+ and 10 n+
       stripes of 20 x 0.25 um between tie stripes, with a wider clamp at
       minimum length. The layout script prints each group's and each rail's
       resistance, and the estimates in umbgate_analog are at or above them.
     - The tlp rows on the extracted core, the printed resistances in
       doc/layout.md and the sizing in doc/esd_sizing.md. The pad capacitance
       row is listed where it misses (see signoff/pending).
   * - G2
     - Yosys's SPICE output connects the kit's cells by the wrong pin order.
     - serious
     - umbgate/cells_to_spice.py maps each pin of the synthesised netlist by
       name from the kit's .subckt lines and adds the supplies. It refuses an
       unknown cell or pin and any assign statement.
     - tests/test_cells_to_spice.py clocks one dfrtp_1 through the converter
       in ngspice against its truth table, and the testmode bench runs the
       whole converted decoder at every corner.
   * - G3
     - The model's noise parameters have no source in the kit.
     - serious
     - The model bench fits M1's four noise parameters from .noise runs of M1
       alone at several source terminations, and the full gate, drain and
       source correlation from runs with the source terminated too, because
       the kit's bulk network carries a noise current once the source moves on
       Ls (doc/failures/model_noise_bulk_current.md). The diodes are biased as
       in operation and the wiring capacitances are read from the extracted
       netlist. See doc/model.md.
     - The model_nf row at every corner on the extracted core, with
       nf_error_db within 0.007 dB in the model bench's five-corner run
       recorded in doc/model.md.
   * - G4
     - With IREF flowing the mirror branches bury the clamp's leakage.
     - serious
     - The leakage bench drives the whole core with IREF at 0, and the
       testmode bench and the test procedure read the LNA-off supply current
       with IREF at 0.
     - The clamp_leakage row on the extracted core at every corner, and the
       row testmode_off_leakage through the decoder.
   * - G5
     - Each straight res_high_po segment adds its own end resistance, so a
       meander reads about 10 % high.
     - minor
     - The trigger's resistors are chains of 19.8 um segments, listed one by
       one in the schematic as drawn, with the totals re-sized.
     - LVS of the core, the ramp rows of both configurations, and
       ``trigger_tau_us``, printed by the ramp bench of signoff/umbgate.toml.
   * - P1
     - The replica window that proves the LNA current inside the model's bias
       window from the replica alone starts near 154 uA, above the nominal
       die's 148.5 uA, because the S21 margin at ss_hot is about 8 % of bias
       and the replica's 3 sigma is about 11 %. Binned on it, most good dies
       fail.
     - serious
     - None in the circuit yet. The production test screens the bias with the
       normal-mode supply current, which reads the LNA current to within the
       auxiliary branches, and bins the replica die by die on the
       specification's 15 % against that current. The derived window is kept
       and logged. More S21 margin at ss_hot or a tighter replica would let
       the replica bin alone.
     - ``make test-limits``, which counts the mismatch samples that each
       screen passes (doc/test_limits.md, doc/test_procedure.md).
   * - P2
     - Good dies fail when binned on the logged replica window or read with
       CLK running. The unpowered pulse rows omitted rise and VDD load.
     - serious
     - The documents state the bin, the stopped clock and the conditions.
     - None, documents only.
   * - H6
     - The replica bench on the core extracted with resistance: -17.65 % at
       tt and -15.69 % at ss_hot with the LNA at 3.65 and 3.57 mA, because
       the guard ring that held Md's and Mr's sources reached VSS through a
       single-cut via stack and 81 um of 0.41 um met1 (about 47 ohm), which
       capacitance-only extraction cannot see.
     - serious
     - The centre column's VSS is a 4.7 um met4 trunk tied by a via3 array
       to a met3 pillar in the MIM field's met3 (VSS), which joins the
       clamp's VSS bar, so Md's and Mr's sources return to the core's VSS
       port where Ls returns. The ring's top edge and the VCAS branch's ring
       join the same met3. The layout script prints ``lna_vss_ohm``
       (0.666 ohm from the drawn geometry, doc/failures/lna_ground_through_ring.md).
     - ``make rc-check`` on the RC netlist of revision daa9966: the replica
       (nominal sample) at +1.65 % at tt and +1.73 % at ss_hot, with the LNA
       at 2.961 and 2.957 mA, against +1.0 to +1.6 % on the
       capacitance-only extraction (doc/layout.md, doc/bias_design.md).
   * - H7
     - +0.5 A at ss_cold with the level's diode and rail estimates taken at
       the kit's high-corner contact and sheet figures (Rdp 2.13, Rdn 4.90,
       rails 0.355 and 0.373 ohm) in place of the fixed 1.5, 4.3 and 0.2 ohm:
       the pad reached 3.73 V on the extracted core. Once the estimates also
       held the RC extraction's wiring (H12, Rdp 3.5, Rdn 8.6 ohm), the pulse
       read +4.09 V and -5.11 V at tt.
     - serious
     - The estimates take the high-corner figures at every corner, and the
       margin comes back from the layout: 28 Dp and 21 Dn stripes in place of
       14 and 10, two-cut via stacks every 2 um on every tie stripe, five
       met4 and met5 tie fingers, and a 4500 um clamp (1.5 times the width).
       The tie stripes keep one licon column: Magic links a diode to its ties
       through the well over their centre spacing, so a tie wide enough for
       two columns costs more in the well than its licons save. The level
       now holds Rdp 2.0, Rdn 4.35, Rbus_vdd 0.15 and Rbus_vss 0.1 ohm.
     - The tlp rows at every corner on the extracted core with those
       estimates: worst +3.39 V and -3.26 V at ss_cold in the clean-clone CI
       run of b343b8d (doc/esd_sizing.md).
   * - H8
     - +0.5 A on the pad at tt with VDD held at 1.8 V through 10 ohm: the pad
       reached 7.55 V and the clamp gate stayed at 0.014 V, because the RC
       node starts at VDD and the detector tripped at 0.37 of VDD.
     - serious
     - A detector that senses the rise of VDD rather than its level: a
       low-Vt PMOS (8/0.5 um) from VDD, gated by the RC node, against 60 kohm
       of res_high_po, fires once VDD runs about 0.4 V ahead of the node,
       and a buffer drives a 40 um discharge of the hold plate and a 24 um
       pull-down of the chain's last input. The clamp now fires with the
       supply up, but VDD peaks 0.65 to 1.03 V above its supply first, so
       the powered positive row misses at four of the five corners after
       three recorded attempts (doc/failures/powered_pulse_*.md). It is listed in
       signoff/pending with its best figure, and the datasheet states what
       the protection does powered.
     - The tlp_powered bench (VDD at the corner supply through 10 ohm,
       +0.5 A and -0.5 A) at every corner with its own rows: +3.60 to
       +4.15 V (worst ff_cold) and at most -3.26 V in the CI run of b343b8d; the ramp and leakage
       rows at every corner (0.067 V at ss_hot, 0.545 uA at ff_hot).
   * - H9
     - S21 across 2.40 to 2.48 GHz at ss_hot on the extracted core: the high
       MIM corner pulled the gain's peak below 2.30 GHz, so S21 read 11.60 dB
       at 2.44 GHz and 11.06 dB at 2.48 GHz on the redrawn ladders (10.83 dB
       at 2.48 GHz on the earlier ones).
     - serious
     - Retuned with the extraction in place, at the same 3 mA: Ld 3.9 nH
       (Q 8, Rp 478 ohm), C1 plates 17.75 um, C2 plates 25 um, Lg 7.75 nH.
       The set first taken from the review (Ld 3.6 nH, C1 19 um, C2 26 um,
       Lg 7.5 nH) put the load tank below the band on the redrawn ladders
       (doc/failures/retune_tank_below_band.md). A met4 shield over M1's gate
       strips changed the gate to cascode coupling by 0.03 fF and was left
       out. The M1 array's met3 bars now stop 0.25 um inside the diffusion,
       which took 3.9 fF off it (doc/failures/lna_gate_shield.md). The
       model's bias window widened from 2.75 to 4.94 mA to 1.84 to 4.94 mA,
       which is the S21 half of H4.
     - Own rows ``s21_margin`` (S21 at 2.44 GHz at least 12.5 dB) and
       ``s21_band`` (least S21 over the band at least 12.0 dB) at every
       corner on the extracted core: 13.43 dB and 13.06 dB worst, both at
       ss_hot, in the clean-clone CI run of 5720ade, and 13.44 and 13.10 dB at
       the crossing corners (doc/crossings.md).
   * - H10
     - The pad's 404 fF at ss_hot (now 572 to 699 fF on the redrawn ladders)
       is mostly absorbed by the match. Removing the wiring share raised NF
       and cost S21, so the own 250 fF row measures a proxy rather than what
       NF and S11 need.
     - minor
     - None in the design. The own pad_capacitance row stays listed as
       missed in signoff/pending, and the retune of H9 was made with the pad
       as it is. NF and S11, the specification's rows, are what it protects.
     - The noise bench's ``pad_cap_ff`` at every corner beside the nf, s11
       and s21 rows: 572 to 699 fF with NF 3.04 dB, S11 -13.37 dB and S21
       13.43 dB worst in the clean-clone CI run of 5720ade.
   * - H11
     - The tlp bench at ss_cold: open-circuit levels of 28 V and -26.5 V
       through 50 ohm, set for a 3.0 V and a 1.5 V pad, delivered 0.495 A and
       0.468 A, so the rows were judged below 0.5 A.
     - serious
     - Both levels are 28.8 V, which drives at least 0.5 A into any pad below
       3.8 V in either polarity. Own rows tlp_drive_positive and
       tlp_drive_negative hold the printed plateau currents at 0.5 A or
       more, and tlp_powered_drive_positive and tlp_powered_drive_negative
       do the same in the powered bench (doc/failures/tlp_under_driven.md).
     - Those four rows at every corner: least 0.508 A in the CI run of
       b343b8d.
   * - H12
     - The tlp bench at ss_cold on the core extracted with resistance, with
       only the well spreading left in the level (Rdp 0.49, Rdn 2.97 ohm):
       -0.5 A reached 5.33 V while delivering 0.423 A, +0.5 A 3.76 V. The
       RC netlist held 6.7 ohm from VSS to Dn's anodes, where the layout
       script counted about 1.3 ohm (doc/failures/protection_estimates_rc.md).
     - serious
     - The ladders are redrawn as in H7, and the level's estimates come from
       the high-corner RC extraction of the drawn core (the effective
       resistance from each port to its diode group and the rails') with the
       well side taken at the larger of Magic's own links and the gap
       formula. The drawn figures are now 0.889 ohm PAD_P to Dp, 1.097 ohm
       VDD_ESD to Dp, 0.591 ohm PAD_N to Dn and 3.742 ohm VSS to Dn.
     - tests/test_protection_estimates.py extracts the core with resistance
       in CI and fails if an estimate is below its figure. ``make rc-check``
       runs the replica, noise, sparam and tlp benches on the RC netlist
       with those estimates taken out: +2.99 V and -2.88 V worst at ss_cold
       (doc/layout.md, doc/esd_sizing.md).
   * - H13
     - VDD brought up in 1 us through 10 ohm: the clamp turned on and held
       VDD below 95 % of its supply for over 100 us. On the extracted core of
       a69ab75 at tt VDD sat at 37.1 % from 5 to 10 us with the gate at
       0.855 V and 88 mA from the supply. The clamp's release stepped VDD
       ahead of the RC node, which fired the detector and emptied the timer
       again.
     - serious
     - Xp9 ties the RC node to VDD from 50 ns after n4 falls until 50 ns
       after it rises, so the node rides the release and the detector only
       starts the timer, which now has 15 segments. Xp4 is low-Vt so that n4
       rises with VDD held near 0.8 V. Two earlier fixes are in
       doc/failures/trigger_release_refire.md.
     - The powerup bench (core alone, 1 us through 10 ohm, 10 us, maximum
       step 1 ns) at every corner with own rows powerup_supply (VDD at least
       95 % from 5 us on) and powerup_clamp_off (gate at most 0.3 V from
       5 us on). Extracted, before the CI run: 99.86 % and 4.9 nV worst,
       one firing and its release at four corners, two at ss_hot.
   * - H14
     - A linear ramp to 1.98 V in 5 us on the extracted core at ss_hot
       lifted the gate to 0.421 V with VDD at 0.735 V, and an exponential
       reaching 99 % at 10 us to 0.803 V. The start-up plates held n3 high
       and n4 low while the chain was in weak inversion.
     - medium
     - Five segments (48 kohm) from VDD to n4 lift n4 about 60 ns behind the
       supply with Xc4, so Xp5 stays off on ramps of microseconds while a
       10 ns pulse edge still finds n4 low.
     - The ramp row at every corner and the ramp_shapes bench of ``make
       supply-events`` (own row ramp_exponential, the linear 5 us ramp
       printed): extracted, 0.043 to 0.053 V on the exponential and 0.024 to
       0.030 V on the 5 us ramp. The tlp rows at every corner show the edge
       still turns the clamp on.
   * - U1
     - +0.5 A with the supply up through 10 ohm, run on after the pulse: the
       gate stayed at 0.78 to 0.82 V and VDD at 0.78 to 1.1 V for 11 us at
       tt, ff_hot and ff_cold. On the extracted core of a69ab75 at tt VDD
       read 47.3 % from 2.13 to 3.13 us. The bench stopped at 125 ns.
     - serious
     - The release of H13. The tlp_powered bench runs each polarity on to
       3.13 us in a second run.
     - Own rows pulse_release_supply and pulse_release_clamp_off in both
       polarities over the last microsecond, at every corner in CI, and the
       same rows to 10 us in ``make supply-events``: extracted, VDD at least
       98.0 % to 10 us. At 3 us the least is 95.8 % at ss_cold, where M1's
       gate, kicked through the DC block by the pulse, still draws extra
       current.
   * - U2
     - The planned brown-out (1.0 V back to the supply in 1 us) leads the RC
       node by 0.27 to 0.30 V and could never fire the detector.
     - serious
     - A dip to 0.3 V with 1 us edges, through 10 and 0.5 ohm, with the peak
       lead printed. It leads by 0.39 to 0.59 V, which fires the clamp at
       tt and ss_hot (and at ff_hot through 0.5 ohm) but not at ss_cold,
       ff_cold or ff_hot through 10 ohm, where the lead stays under the
       detector's switching point of about 0.55 V.
     - The brownout bench of ``make supply-events`` with its release rows at
       every corner: VDD at least 99.86 %, the gate at most 1.7 uV from 5 us
       after the return. Where the clamp does not fire the case proves
       nothing about the release; the power-up and the powered pulse cover
       it there.
   * - U3
     - A first crossing of 95 %, or a gate parked just under 0.5 V, passes a
       clamp that stays on or draws milliamperes.
     - serious
     - The rows hold VDD and the gate continuously over the end of a stated
       window, and the final supply current and the number of gate crossings
       of 0.3 V are printed.
     - powerup, tlp_powered and the supply-event benches print
       ``gate_crossings`` and ``isupply_end_ma``: 0.22 to 0.23 mA at the end
       of every power-up, the level's bias and leakage.
   * - U4
     - The planned benches came to about 60 us of transient a corner, 19 to
       28 minutes on 8 cores.
     - serious
     - CI keeps one power-up of 10 us through 10 ohm and the powered pulse's
       release to 3 us; the rest is ``make supply-events``.
     - ``.ci/run`` prints the run time of the powerup and tlp_powered
       benches and its share on 8 cores. ``make supply-events`` took about
       60 minutes at five corners on five cores, its figures in
       doc/esd_sizing.md.
   * - U5
     - The gate rises at VDD 0.6 to 0.8 V, where an exponential reaching 99 %
       at 10 us climbs faster (0.59 V/us) than the 5 us linear ramp.
     - medium
     - The exponential with a 2.17 us time constant is the margin row, the
       linear 5 us ramp printed beside it.
     - ramp_shapes in ``make supply-events``, as under H14.
   * - U6
     - The powered pulse at tt run on from the CI deck ended with the gate
       at 0.82 V with a 0.5 or 2 ns step and let go with 5 ns.
     - serious
     - Every release case runs with a maximum step of 1 ns or less (0.2 ns
       in the powered pulse, whose falling edge stalled with coarser steps,
       doc/failures/tlp_powered_falling_edge.md).
     - powerup_half_step in ``make supply-events`` reruns the powerup bench
       at tt with 0.5 ns: 99.8728 % and 1.84 nV with either step, two gate
       crossings both times.
