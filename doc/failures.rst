.. ------------------------------------------------------------------
.. failures.rst   Design failures met, with cause and fix
.. ------------------------------------------------------------------

=========================
Discrat design failures
=========================

Each failure below was met in simulation of the schematic. The cause and the fix are given in a sentence or two.

1 Reference
===========

1.1 Oscillation on the supply ramp
   The first reference had nothing on the drain of M1, so its loop crossed unity near 20 MHz, above the pole that the follower's 1/gm forms with the resistor's capacitance. A 0.5 pF cap_cmim on that drain sets the dominant pole and gives 71 to 84 degrees of margin.

1.2 Misleading loop break
   A large inductor with a coupling capacitor at the follower gate drove the compensation node from an ideal source and read 13 degrees where the loop had about 61. The refloop bench now injects voltage and current across the rsil test resistor in the loop (double injection) and keeps the DC path exact.

1.3 Start-up current while running
   A single start-up pull-up PMOS drew 60 to 190 nA with the loop running, and at fast the start-up device leaked 77 nA into VBP, so the mirror carried 219 nA against 142 nA of IR. Two 0.15/80 um devices in series and the start-up device's source moved to VBN fixed it. The pull-up still draws about 7 nA at tt and 27 nA at fast.

1.4 False start in the held test
   Starting the sense node at VDDA with uic let the start-up kick the loop, and the model's inner nodes started even a copy without start-up within 1 us. Kit NMOS clamps in the bench now hold VBN, the M1 drain and the sense node at 0 V until 5 us, and held_settle_us counts from their release.

1.5 Slow start-up deck
   A 20 ns step over the 10 ms ramp took over 3 minutes. A 0.1 us step keeps the deck under a minute.

2 Output mirror
===============

2.1 Cascode bias too low
   With the bias diode at 0.3/20 um the mirror device kept 0.31 V across it, which wastes headroom. Shortening the diode to 10 um brought it to about 0.2 V and the headroom from 0.20 to 0.16 V, with the output resistance still above 20 GOhm.

2.2 Rounded output resistance
   A .meas result carries about seven digits, so the output resistance came out coarse. The bench reads the current straight from the sweep vector by index.

3 Detector
==========

3.1 Narrow input device
   An input NMOS of 0.15 um width trips much higher than its length suggests and spreads from 0.35 to 0.52 V over corners, over the 0.5 V limit at ss and -20 C. A 0.4/10 um device narrows the spread to 0.35 to 0.46 V.

3.2 Time-step noise in the delay
   With the default trtol the delay jumped by several ns between ramps and showed a false bend of 8.6 ns (0.054%). The option trtol=1 removes it and agrees with a 1 ns maximum step within 0.2 ns.

3.3 Time step too small at the crossing
   At ss, -20 C and 1.32 V the run stopped at VBP during the crossing, where only the stand-in diode held the node. 200 fF on each bias line, for the gate load of the other blocks, fixed it.

3.4 Double-crossing test timed wrong
   The kick that tests the latch started 200 ns after PULSE fell, but the delay is negative at ff, so it came before SENSE reached the trip point. It now starts 200 ns after the later of the two.

3.5 Failed measures read as a pass
   A failed measure keeps its old value, and a run in which PULSE never fell still showed a near-zero bend. The deck now withholds every figure when any measure fails.

4 Core and benches
==================

4.1 Nonlinearity from time-step noise
   The first linearity run read 0.0997% at tt, with widths alternating by about 15 ns around a straight line. The crossing time carried the timestep error. With trtol=1 for every bench it reads 0.0099%, within 0.001% of a run with a 10 ns maximum step.

4.2 Temperature sweep that did not sweep
   The temperature bench read the same ratio at all three temperatures, because ``reset`` restores the deck's own temperature after ``option temp``. The temperature is now set after the reset.

4.3 Counts scrambled in the co-simulation
   A 37-bit output vector of the controller reached ngspice with its bits on the wrong nodes, and a run with the upper bits set hung, because Icarus vectors wider than 32 bits are not carried whole. The counts and flags are now printed by the co-simulation wrapper at each DONE, and only DISCH, MODE, TEST and DONE are bridged to analog nodes.

4.4 Counts read on the DONE edge
   The first conversion read NREF as 1861 in place of 3468, because the run stopped while the bridged count bits were still switching with DONE. Printing the counts from the wrapper (4.3) removed the race.

4.5 Slow whole-circuit bench
   A 100 MHz analog clock source with real edges cost about 36 time points a cycle, about 8 minutes a corner. The controller's clock is now made in the event domain, which brings the bench to about a minute a conversion. The analog clock is listed as open in signoff/pending.

4.8 Analog clock through a kit buffer
   A second try fed the controller from a 100 MHz pulse source through sg13g2_buf_2 on VDDD. The buffer's 30 to 50 ps edges held ngspice to 50 to 100 time points a clock cycle across the whole core, and each point cost 2 to 3 ms, so the bench needed about 28 s of CPU for each microsecond simulated. Looser tolerances reached 17 s a microsecond. The bench keeps the event-domain clock, and the three attempts are recorded in doc/attempts/clock_source.rst.

4.9 Mirror bench read the ramp at the wrong node
   With the real switch between the mirror and the 10 pF capacitor, SENSE rests at I Ron above the capacitor and the ramp carries the switch's own capacitance. The bench reads the ramp at the capacitor (CX) and calls the excess capacitance cout_ff.

4.10 Mirror current unknown in the detector bench
   The detector bench set its release time and its input capacitance from an assumed 100 nA. With the real mirror charging SENSE, the current is read from a 0 V probe in an operating point first, and the release time and capacitance use it.

4.6 Time reversal reported by the co-simulation
   At tt and fast the run was voided at the first DONE by "time reversal" from the Icarus shim, which reports any SPICE step that lands more than one time-precision unit behind Icarus. With a precision of 1 ps a 73 ps step back was reported. The controller is now compiled with a 1 ns precision, which its 10 ns clock does not need finer.

4.7 Schematic library path lost
   The kit's xschemrc follows the PDK variable, which names another kit on this machine, so the project's symbols were not on the library path. The project's xschemrc sets PDK before it reads the kit's file.

4.11 Switch leakage at 85 C
   With the real switch in the mirror bench, the ramp into 10 pF read 20% slow and bent by 9% at fast. The off switches on SENSE leak about 16 nA at 85 C, rising with V(SENSE). The leakage is a function of V(SENSE) alone and takes the same share in both pulses, so the ratio keeps it (nonlinearity 0.0117% at fast, extracted). The mirror bench runs its ramp for 150 us so that it reaches 0.45 V at every corner and crossing, and the detector bench gives SENSE 18 us to recover from its forced second crossing.

5 Layout
========

5.1 Mirrored instance not written exactly
   The detector was first placed in the core as a mirrored instance. Magic regenerated contacts and implants of the mirrored cell a grid step off, and LVS read widths 10 nm short. The detector script now draws the cell with its input end at the right, so no leaf is mirrored in the core.

5.2 Leaf reloaded from its .mag
   A leaf read back from its .mag file wrote some generated device shapes 5 nm off, which broke Gat.a, Cnt.c and V1.c in the core although every leaf was clean on its own. The core script reads each leaf's GDS in read-only mode, so the leaves are copied to the core's GDS as they were checked.

5.3 Small devices as generated
   With a single gate pad, the kit's generator put the pad too close to the source and drain metal for w = 0.3 um, and for w = 0.5 um at l = 0.13 um (M1.b, M2.b). A gate_to_polycont of 0.31 or 0.34 um moves the pad out without changing the device. The long 0.15 um start-up PMOS had the same fault at their gate contacts, fixed by polycov 95 and viagate 95.

5.4 Short strips under the minimum metal area
   Source and drain strips of devices up to 0.6 um wide fell under the Metal1 and Metal2 minimum areas where only the other metal was wired. The scripts lengthen the unused metal.

5.5 Test resistor guard ring
   The rsil generator's default guard ring put its pSD within 0.31 um of EXTBlock (EXTB.c). R2 is drawn without a guard, and the guard rows of R1 tie the substrate beside it.

5.6 Coupling between CREF and CCHK
   The first array, with top plates 2.2 um apart, coupled the two nets by 18.8 fF through the TopMetal1 sidewalls. A grounded TopMetal1 grid between the plates and buses set 2.5 um either side of the landings brought it to 1.6 fF.

5.7 Estimated array wiring too low
   The drawn array adds about 19 fF a unit (plate fringe, shield, strap and bus), where the schematic had assumed 15 fF and 10 fF for each whole net. The old 25.74 um unit would have extracted 1.7% high, so the unit was set again to 25.51 um from the extracted array.

5.8 Phase margin moved by splitting R1
   The reference's phase margin rose from 78 to 84 degrees at tt when R1 became 36 segments. The kit's rppd model puts half of one device's body capacitance at each end, so the single device loaded VBN with about 80 fF, and the chain spreads it along its length.

6 Model and logic
=================

6.1 Time step too small on a steep ramp
   One fixture ramp of the model bench stopped with "timestep too small" at fast when SENSE was stepped by 0.2 mV. The ramps are written with 0.05 mV steps, and every ramp then runs at every corner.

6.2 Latch edge inside one time step
   With a 50 ns maximum step the detector's latch flipped within one step, which moved pulse edges by about 2 ns and the model's ratio by 0.0014%. The model bench's decks limit the step to 10 ns. The benches that use benches/pulses.ctl keep 50 ns, where the same error is common to both pulses and stays within their rows' margins.

6.3 Absolute widths longer than the model
   The model's pulse widths run 0.03 to 0.19% longer than the transistors' at 11.79 pF, because the selected capacitor trails SENSE through its select gate (about 7.7 kOhm at slow) and VBP drifts late in the ramp. Both pulses share the error, so the ratio keeps it to about 0.0002%, and the model does not carry it. The bench prints width_error_pct beside the agreement.

6.4 Pins left behind in a wider cell
   The planted detector fault first widened the detector cell with its pins still at their typed coordinates, so LVS found DISCH, SENSE, VBP and VBN on floating metal. The patched script now places every pin from the right-hand edge, as the devices are placed.

6.5 Code noise above one LSB
   The noise estimate gave 2.6 and 3.7 LSB rms of code noise for a single conversion at 7.82 and 11.79 pF at tt, quantisation and kT/C included, most of it the detector's input noise at the crossing. Quieting the reference's noise showed where it comes from (`make noise-variants`, tt, leaves extracted, on the circuits of commit 4e6b824). With a noiseless VBP and VBN at the detector the code noise at 11.79 pF fell only from 3.72 to 3.31 LSB, because the detector's own noise still gave 2.19 LSB and the mirror's share rose from 2.12 to 2.45 LSB once the detector's correlated kick on SENSE was gone. With the whole reference noiseless it fell to 2.63 LSB, the mirror's own devices then giving 1.41 LSB. Filtering the detector's bias alone could not reach one LSB. The cause is the charge of each pulse at a trip near 0.4 V together with a charging current of about 5.9 times shot noise, so the fix raises the trip and quiets both the current and the detector.

7 Raised trip and quiet bias
============================

7.1 Follower without headroom at slow
   With M1 of the reference at 0.5/20 um, VBN rose and the follower M2 kept only 34.9 mV over saturation at slow, under the 50 mV of reference_headroom. The PMOS unit of the reference went from 2/4 um to 4/4 um, which lowers VBP's gate drive and gives 68 mV.

7.2 Cascode sink sized for the old unit
   The mirror's cascode bias sink stayed at 0.3/5 um when M1 became 20 um long, so it carried about 450 nA, twice the reference current. It is now 0.3/40 um with a 0.3/20 um diode and runs at about 0.3 of IR.

7.3 Stale replica in the loop bench
   The refloop bench's replica of M1 was still 5 um long after the change, so its headroom figure no longer described the reference. The bench's replicas copy the 0.5/20 um M1 and the 4/4 um PMOS unit.

7.4 Short input pair spread the trip
   A stacked input pair of 3/5 um brought the trip at fast down to 0.367 V and the span there to 9.75 us, under 10.24 us. Pairs of 3.5/10 um spread the trip less between slow and fast (0.25 V against 0.29 V).

7.5 Starve capacitance and the delay bend
   A larger gate capacitance on the starved node lowers the detector's noise in .noise but bends its delay with the slope. After extraction the bend at slow reached the 0.03% row, so the capacitance is held at a 3/1.2 um gate, about 45 fF.

7.6 Bias filter at the detector
   A low-pass on VBP inside the detector was tried and dropped. Its own kT/C noise appears about twice at the input, and a corner low enough for that noise to cancel between the two pulses settles too slowly for the first conversion after power-up.

7.7 Antenna ratio on VSS
   The kit's antenna deck found Ant.e on Metal5, TopMetal1 and TopMetal2 at the clamps of the switch. Their grounded gates (0.23 um2 in all) are the only gates on VSS, and the array's grounded cover puts about 72,000 um2 of metal on that net. A 5/2 um PMOS with its gate on VSS now decouples VDDA in the core and gives the net 10 um2 of gate area.

7.8 Reference headroom at cold ss crossings
   With the 4/4 um unit the reference met reference_headroom at slow but not at ss, -20 C with bcs or typical passives, where its current is highest (26.0 and 48.8 mV against 50 mV). It stays open in signoff/pending, because a wider unit would change every copy of it (doc/crossings.rst section 3).

7.9 Second conversion ignored at slow
   With the raised trip the first conversion at slow ends about 146 us after START, after the bench's second START at 150 us, which the busy controller ignored, so the second conversion's measures failed. The second START now comes at 184 us and the run lasts 340 us.

7.10 Model tables too short
   The model bench's current sweep now runs to 0.2 V under the supply, up to 112 points, and the model's 64-entry tables stopped the Icarus run with an unreadable parameter line. The tables hold 160 entries.

7.11 PULSE on the VSS via stack
   In the first core with the new detector, PULSE left the detector's left edge on Metal2 over its VSS rail and crossed the rail's via stack on the VSS trunk, so LVS found PULSE shorted to VSS. PULSE now rises beside the detector before it runs to the edge.

7.12 Added starve capacitance after layout
   The drawn detector with a 1/0.5 um gate on the starved node reached a delay bend of 0.0316% at slow, over the 0.03% row, because the 64 um starving PMOS's drain bar adds its own capacitance. The added gate was removed, and the bend at slow is 0.0288%.

8 Array and switch repairs
==========================

8.1 Straps over the array
   A TopMetal2 strap over the array added about 8 fF a unit, enough to move CREF out of its row. The grounded TopMetal2 cover that stops this is split into strips 5.2 um apart to meet TM2.bR and Slt.c, and the units were set again to 25.40 um with the cover in place.

8.2 Floating cover
   The cover first floated, because a 1 um TopVia2 square was too small for Magic to write a cut. Magic needs 1.9 um.

8.3 CREF and CCHK wired on different metals
   CREF ran on Metal3 and CCHK on Metal2, 18.90 against 20.13 fF of wiring a unit, which offset the test-mode ratio by +0.12%. Both now run on equal Metal3 buses with 28.4 fF a unit, and the offset is +0.0013% at tt on the extracted array.

8.4 Coupling counted against both nets
   The array bench charged CREF and CCHK at once and so counted their coupling against each. It now charges one net at a time.

8.5 Offset hidden from the mismatch bench
   The drawn array sits in both the sample and its mismatch-free twin, so its offset against 4/9 cancelled. The bench now measures the offset on the twin's models and moves the twin to an exact 4/9 before it compares.

8.6 Longer switches leak more
   Lengthening the lv NMOS off switches raised their leakage, because of the halo implant: at ff, 85 C, 0.8 V and 1 um width it is 1.3 nA at l = 0.13 um and 7.5 nA at l = 0.3 um. The off switches on SENSE are stacked minimum-length devices instead, which brings the leakage on SENSE at fast from 18 to 4.9 nA.

8.7 Short select pairs at slow
   Select pairs of 0.4/0.13 um barely conduct near the trip at slow, and their mismatch moved the test-mode ratio by up to 2%. They are 1/0.3 um.

8.8 Clamps on one net only
   Secondary clamps on CX alone changed the load of the transducer pulse against the reference pulse and gave a 0.1% gain error at fast. CREF and CCHK carry the same clamps.

8.9 Antenna diode models in transient
   The kit's dantenna model misbehaves in reverse bias and stops transient runs, so the clamps to VSS are a grounded-gate NMOS pair. The dpantenna diodes first used as clamps to VDDA stopped one mismatch sample with "timestep too small" (tt, leaves extracted, seed 12, on the CCHK diode at 47 us), and any ngspice error voids the row. They were replaced by gate-tied 0.78/0.5 um PMOS, whose drain junction is the diode to VDDA and whose channel adds to it, and all 20 seeds run.

8.10 Switch bench stalled from uic
   The fast switch run stalled when started with uic. The bench starts from an operating point with .ic.

8.11 Gate pad on narrow devices
   The gate pads of the 0.3 um wide switch devices failed M2.b. A gate_to_polycont of 0.38 um clears it.

9 Bench run time
================

9.1 Conversion bench held to 2 ns steps
   ngspice caps the step of a transient at its print step, so the conversion bench's "tran 2n 340u" took about 186 000 points, at 2.6 ms each with the Sparse solver: 491 s at tt alone on one core (leaves extracted), and in CI, where four runs share two cores, the bench set the length of the whole run. The step is now one clock period, 10 ns, and the configurations select KLU: 107 s at tt and 92 s at fast, the same counts and widths within 1 ns at tt.

9.2 Time reversal at DONE with 10 ns steps
   With the longer step the run was voided at both DONEs by "time reversal" from the Icarus shim. d_cosim delivers an output 1 ns after its clock edge and, when SPICE has already stepped further, cuts the step back; the retried step landed up to 4 ns behind Icarus. The controller's outputs now leave 10 ns after the edge (d_cosim's delay), so no output cuts a step back, and the slow corner ran to its second DONE without the message. NX moved by one count at tt.

9.3 Start-up bench over 10 ms at 0.1 us steps
   The 0.1 us step of 1.5 took 300 s at tt. The print step stays at 0.1 us and the largest step is 1 us, which the step control refines where the loop moves: 30 s, with the settling figures moved by 0.3%.

9.4 Model bench time-out in CI
   The model bench takes about 2.5 minutes a corner alone on one core and was stopped at its 10-minute time-out at tt and slow in CI, where four runs share two cores. Its time-out is 20 minutes, and the runs in 9.1 and 9.3 no longer fill the machine.

9.5 Back-to-back conversions in the conversion bench
   To shorten the run, START was held high so that the controller converted back to back, the second conversion released 4 us after the first DONE. Its pulse-width ratio then differed from the first conversion's by 0.023% at tt, 0.012% at slow and 0.064% at fast (leaves extracted), against at most 0.0014% with the second START at 184 us, so the second conversion no longer stood for a settled one. The bench keeps its two START pulses and stops the run as the second DONE falls. Back-to-back conversions carry this history of the preceding reference pulse, which a mode that keeps the core awake between conversions must take into account.
