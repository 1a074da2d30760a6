.. ------------------------------------------------------------------
.. design_review.rst   Review findings on the plan and their cover
.. ------------------------------------------------------------------

=======================
Discrat design review
=======================

1 Findings
==========

The plan was read against the specification by reviewers outside the design, who worked concrete cases through it by hand. No circuit was simulated in that review. The findings R1 to R10 and their fixes are listed below, each with the test or run that now covers it. S1 to S3 came from a second reading of the plan, with its cases entered as they hold for the design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - Counting until the synchronised PULSE is low stops at once, because it is still low for two cycles after the release, so NX and NREF read about 1.
     - blocker
     - The count runs from the first cycle at which the synchronised PULSE is high to the first at which it is low.
     - Controller test (tests/discrat_ctrl_test.sv, both modes, within one count). Row function (count_error_pct) at every corner.
   * - R2
     - A PULSE that never rises ends the wait at once and DONE comes with a near-zero count and no ERROR.
     - serious
     - The synchronised PULSE must be low in the cycle before the release and high within 8 cycles after it, else DONE comes with ERROR.
     - Controller test cases for a pulse that never rises, never falls and is stuck high. ``make shorts``: whole circuit at tt with CX tied to VDDA and to VSS (section 2).
   * - R3
     - At ss, -20 C and 1.08 V a cascoded reference stack leaves under 0.1 V for its PMOS, so the loop loses gain.
     - serious
     - One long-channel PMOS mirror, a wide follower and VGS1 near 0.3 V. The cascode stays in the output mirror only.
     - Bench refloop prints headroom_mv, held by the project's row reference_headroom (at least 50 mV) at every corner.
   * - R4
     - CX left floating at 0.38 V through the reference pulse leaks into SENSE in one pulse only, a gain error near 0.2% at 85 C.
     - serious
     - A ground switch holds every unselected capacitor at VSS, and the three select gates are of one size.
     - Bench conversion prints vcx_release_mv and vcchk_release_mv at every corner, held below 1 mV by rows release_cx and release_cchk.
   * - R5
     - Common capacitance and an area-only CREF put the typical ratio about 1.7% off (CX + 0.5 pF) / 9 pF.
     - serious
     - Common capacitance budgeted below 0.3 pF. Units sized to 0.998 pF with their perimeter term, so CREF with its wiring is 9.00 pF.
     - Bench array prints CREF and CCHK (rows reference_capacitor and check_capacitor). Bench conversion prints common_pf (row common_capacitance, tt) and ratio_error_pct (row function_typical).
   * - R6
     - Discharge to below 0.1 mV cannot be met while 100 nA flows through up to 10 kOhm.
     - minor
     - SENSE must settle within 0.1 mV of its final value I Ron within 2 us at slow.
     - Bench switch prints settle_us and ron_kohm, held by rows switch_settling (2 us) and switch_resistance (10 kOhm) at every corner.
   * - R7
     - The plan named the MIM top plate Metal3. In the kit PLUS is TopMetal1 over the dielectric and MINUS is Metal5.
     - minor
     - Plate names corrected. The top plate faces the switch and the bottom plate goes to VSS.
     - layout/discrat_caparray.tcl draws the top plate on TopMetal1 towards the switch. LVS of the core in signoff/discrat_core.toml.
   * - R8
     - A detector overdrive budget in millivolts stands for 0.03% only at VTH = 0.4 V.
     - minor
     - The budget is the bend of TD(C), at most 0.03% of the span.
     - Bench detector prints bend_pct at five slopes, held by row detector_bend at every corner.
   * - R9
     - The shortest span is at ff, -20 C with bcs passives, not at the fast corner.
     - minor
     - The fast-and-cold crossing is run with the other crossings.
     - Crossing runs outside CI, recorded in doc/crossings.rst.
   * - R10
     - A 4,000-cycle lock-out makes the whole-circuit bench at slow about 1.3 times its time budget.
     - minor
     - STARTUP_CYCLES is a parameter of 2,000 cycles (20 us), which still covers the 30 us settling limit.
     - Run time of bench conversion at slow, from the sign-off log, recorded in the README.
   * - S1
     - Rows 1 to 4 are required on the extracted layout, but a configuration of kind models simulates the schematic and asks for no DRC or LVS.
     - serious
     - A configuration of kind analog for the drawn core will hold rows 1 to 4 and the function rows on its extracted netlist.
     - signoff/discrat_core.toml (kind analog) holds rows nonlinearity, span, supply_drift, conversion_time and function on the extracted core at every corner, with DRC and LVS.
   * - S2
     - A start-up that only couples the supply edge passes a 10 us ramp but leaves the reference off on a 10 ms ramp or a steady supply.
     - serious
     - The start-up senses the loop current. The bench also releases the loop from zero current on a steady supply and runs a 10 ms ramp.
     - Bench startup prints held_settle_us and slow_settle_us, held to 30 us by rows startup_held and startup_slow_ramp at every corner. The planted fault iref_startup is caught by startup_held.
   * - S3
     - Bias still settling after the lock-out bends the first conversion after power-up by up to 0.3% while count_error_pct reads near zero.
     - serious
     - The conversion bench converts 11.79 pF twice, right after the lock-out and again 120 us later, and compares the two pulse-width ratios.
     - Bench conversion prints first_conversion_pct, held to 0.1% by row first_conversion at every corner (at most 0.0002% in the README's run).

2 Review of the first cut
=========================

The schematic first cut was read again as netlists and waveforms. Its five findings D1 to D5 are listed below with their cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - D1
     - The detector's starving PMOS share VBP with the output mirror. V(VBP) moves during the ramp and jumps after the crossing, and any coupling that grows with the slope bends the ratio.
     - minor
     - The swing is measured in every pulse. A separate bias copy for the detector is held back unless the extracted nonlinearity passes 0.03% at a corner, which it does not at any corner (at most 0.0117% on the extracted core, README).
     - Bench conversion prints vbp_change_mv, the largest swing of V(VBP) between release and crossing over its four pulses, at every corner. Row nonlinearity on the extracted core.
   * - D2
     - START was used in the cycle that it arrived. A metastable START could set some of IDLE's flops and not others and convert the wrong capacitor with no ERROR.
     - serious
     - START and TEST pass two synchroniser flops, as PULSE does.
     - Controller test: START at six phases of the clock (0.3 to 9.7 ns after an edge) with a latency of exactly three edges, START while busy, and MODE and TEST_SEL changing only with DISCH high.
   * - D3
     - The block benches used ideal stand-ins: 150 nA bias sources, an ideal 100 nA charging source, an ideal discharge switch and unit-device loads on the reference.
     - serious
     - The mirror, detector, switch, startup and refloop benches now use discrat_iref, discrat_mirror, discrat_switch and discrat_detector as they are. Fixtures that only measure (a held node, the loop injection, a 0 V current probe) stay.
     - Benches mirror, detector, switch, startup and refloop at every corner.
   * - D4
     - The conversion bench clocks the controller from an event-domain oscillator rather than an analog source with a real impedance and edges.
     - minor
     - Not met. With an analog 100 MHz source through sg13g2_buf_2 the conversion bench needed about 28 s of CPU for each microsecond simulated, about 2 hours a corner. The bench keeps the XSPICE oscillator, and the item stays in signoff/pending (clock_source).
     - doc/attempts/clock_source.rst.
   * - D5
     - The review table called the switch settling run "not built" though its row existed.
     - minor
     - Every row of this table brought up to date with the runs as they stand.
     - This document.

3 Review of the layout plan
===========================

Three faults were found in the layout plan that would have broken the run once the leaves were drawn, and a fourth in the model that the drawn wiring would have exposed. They are listed below with their cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - L1
     - benches/refloop.sp altered R2 inside the reference and read @n.xref.xm... quantities. An extracted leaf renumbers its devices, so rows reference_stability and reference_headroom would fail at every corner.
     - serious
     - The alter is gone, since the 0 V injection source across R2 carries the loop's DC path. IR comes from the bench's own copy of MP2, and the headroom from the labelled nets DRAIN1, GATE2, VBP and VBN with VDSsat from replica devices that the bench owns. No other bench reads an inner device.
     - Benches refloop and startup on the extracted reference at every corner (signoff/discrat.toml).
   * - L2
     - The start-up fault patched only the schematic, so on the drawn reference it would change nothing or break LVS. The crossings configuration had no layout keys.
     - serious
     - tests/faults/iref_startup.patch makes the same slip in xschem/discrat_iref.sch and layout/discrat_iref.tcl, so LVS still matches. benches/crossings.toml takes the same layout keys as signoff/discrat.toml.
     - The faults group of the sign-off run (row startup_held). Crossing runs in doc/crossings.rst.
   * - L3
     - R1 was one rppd of l = 100 um with b = 35. Magic's rppd has no bends, and LVS merges series segments by length, so 36 drawn segments would compare as 3600 um against 100 um.
     - serious
     - R1 is 36 rppd instances of 100 um with b = 0 in the schematic, drawn as 36 straight segments with bar 0 and EXTBlock.
     - LVS of discrat_core. Benches startup and refloop on the extracted reference.
   * - L4
     - The model carried one CP for every mode, but wiring on one mode's net (the CX wire, the straps to CREF and CCHK) does not cancel in the ratio. 10 fF left off the CX net moves the model's ratio at 11.79 pF by 0.08%.
     - serious
     - The model computes each pulse as (C + CW + CP) VTH / I + TD(slope), with CW for each mode measured by the model bench on the same netlists as the transistor run. SENSE is ramped by a fixture source while the selected net is driven by the same ramp, so CP and each mode's CW come apart. CW is about 12 fF beyond the 0.5 pF pad on CX, 7 fF on CREF and 8 fF on CCHK.
     - Row model_agreement at every corner (bench model, leaves extracted).

4 Pin faults
============

``make shorts`` runs the whole circuit at tt with the transducer pin tied to VDDA and then to VSS through 1 Ohm, and fails unless every conversion of each run ends with DONE and ERROR. In the last run, with the drawn leaves extracted, both conversions with the pin on VDDA ended with DONE, ERROR and counts of zero. With the pin on VSS the first conversion ran into the 200 us time-out and ended the same way, and the second START came while the controller was still busy, so it was ignored.

5 Review of the drawn core and the noise estimate
=================================================

The drawn core and the noise estimate were read again after the first release, with the noise bench reproduced at tt and fast and varied in its deck. No finding broke a row of the specification. The findings and their cover are listed below. Figures named here come from the runs that the README names, on the leaves extracted unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - N1
     - The noise estimate left out the counter's quantisation (0.27 and 0.33 LSB rms at 7.82 and 11.79 pF, tt) and the kT/C noise left on SENSE and the selected capacitor at the release (0.16 and 0.22 LSB).
     - serious
     - Both are added to the total of each capacitance as independent terms, by noise::quantisation and noise::thermal_charge, and the shot-noise floor and the charging current's noise factor F are printed beside them.
     - tests/noise.test (cases quantisation, thermal, floor, figures). Noise bench at every corner.
   * - N2
     - The notes put three quarters of the detector's noise power on the reference through its starving PMOS. The code noise said less: with a noiseless VBP and VBN at the detector the code noise at 11.79 pF, tt, fell only from 3.72 to 3.31 LSB, and with the whole reference noiseless to 2.63 (``make noise-variants`` on the circuits of commit 4e6b824).
     - serious
     - The attribution is corrected in doc/failures.rst 6.5, the README and the datasheet from those runs. The fix works on the floor and on both noise sources at once.
     - ``make noise-variants``, kept in the Makefile.
   * - N3
     - One conversion carried 2.5 to 5.5 LSB rms, and the floor of a pulse's charge at a trip of 0.31 to 0.41 V was 0.65 to 1.03 LSB with F = 1, while F was 3 to 6.
     - serious
     - The trip rises by a stacked input pair over a diode, so it is two gate-source voltages, the mirror's output unit and the detector's starving PMOS are degenerated in rppd, and the starving PMOS follow the reference's 4/4 um unit. Three attempts are recorded in doc/attempts/code_noise.rst.
     - Rows code_noise_low and code_noise_high of signoff/discrat.toml at tt, slow and fast.
   * - L5
     - Nothing kept metal off the array. A TopMetal2 strap or the kit's filler over the CREF units adds 8 to 9 fF a unit and moves CREF out of its row.
     - serious
     - A grounded TopMetal2 cover in strips over the whole array, the units set again to 25.40 um with the cover in place. The clamps' grounded gates then met the cover's metal in the kit's antenna ratio, which a VDDA decoupling PMOS with its gate on VSS answers.
     - Rows reference_capacitor and check_capacitor on the extracted array. ``make rules`` with the kit's antenna deck.
   * - L6
     - The CX-connected drains of the switch sat at the pin with no guard ring and no secondary protection.
     - serious
     - Guard rings round the CX-connected NMOS and PMOS, a 2/2 um rppd in series at the CX entry, a grounded-gate NMOS pair to VSS and a gate-tied PMOS to VDDA on CX, CREF and CCHK alike.
     - Switch bench at every corner (clamp_leak_pa, leak_sense_na, rows switch_settling and switch_resistance). Conversion bench.
   * - L7
     - CREF ran on Metal3 and CCHK on Metal2, which offset the test-mode ratio by +0.12%, unseen by the mismatch bench.
     - serious
     - Equal Metal3 buses a unit on both nets. The array bench prints test_offset_pct, and the mismatch bench adds it to each sample's error.
     - Array bench (test_offset_pct), row test_mismatch.
   * - P1
     - A trip held fixed would not track the current, which spreads 2.7 to 1 over the crossings.
     - serious
     - The trip is two gate-source voltages of devices at the reference M1's density, so it follows VBN, and the charging current follows VBN / R1.
     - Linearity and conversion benches at every corner and crossing (doc/crossings.rst).
   * - P2
     - The switch leakage at 85 C adds shot noise inside the charging current.
     - serious
     - The off switches on SENSE are stacked minimum-length NMOS, which leak less than longer ones in this kit, 4.6 nA at fast against 18 nA before. PSP103's channel and junction noise sources carry that leakage's shot noise into the noise bench, whose switch is the drawn one.
     - Switch bench (leak_sense_na). Noise bench.
   * - P3
     - A bias filter's kT/C noise and its bypass step would enter the code and the first conversion.
     - serious
     - No bias filter is used. The reference's noise is cut at its source by degeneration in the mirror and the detector (doc/failures.rst 7.6).
     - Rows first_conversion, startup_held and startup_slow_ramp.
   * - P5
     - The raised trip breaks the project's trip-window rows (0.3 to 0.5 V), and the mirror bench's ramp stopped at 0.45 V.
     - serious
     - The window rows guarded the mirror's headroom and the detector's noise and slope. They give way to mirror_trip_margin (the mirror saturated 100 mV above the trip of the detector in the tree), the code-noise rows and detector_bend in transient, and crossing_detector_threshold has left signoff/pending with them. The mirror bench's ramp runs to the trip.
     - Mirror, detector and noise benches at every corner.
   * - A1
     - The sign-off's DRC runs the kit's main and maximal decks but not its antenna deck, and density only where configured.
     - minor
     - ``make rules`` runs the kit's antenna deck on the core's GDS on one thread and fails on any violation. The README says what the sign-off's DRC ran and that density is left to chip fill.
     - ``make rules`` in ``make test``.
   * - A2
     - The datasheet named neither single pulses nor an idle controller as conditions of its figures; a following conversion reads high.
     - minor
     - Sections 5 and 6 and the START pin say so.
     - Back-to-back run (doc/failures.rst 9.5).
