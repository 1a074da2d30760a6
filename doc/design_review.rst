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
     - Not built yet. The switch settling run is listed in signoff/pending.
   * - R7
     - The plan named the MIM top plate Metal3. In the kit PLUS is TopMetal1 over the dielectric and MINUS is Metal5.
     - minor
     - Plate names corrected. The top plate faces the switch and the bottom plate goes to VSS.
     - Layout and LVS of the array, not built yet (signoff/pending).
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
     - Not built yet. The drawn core, its configuration and the extracted rows are listed in signoff/pending.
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

2 Pin faults
============

``make shorts`` runs the whole circuit at tt with the transducer pin tied to VDDA and then to VSS through 1 Ohm, and fails unless every conversion of each run ends with DONE and ERROR. In the last run, on the schematic, both conversions with the pin on VDDA ended with DONE, ERROR and counts of zero. With the pin on VSS the first conversion ran into the 200 us time-out and ended the same way, and the second START came while the controller was still busy, so it was ignored.
