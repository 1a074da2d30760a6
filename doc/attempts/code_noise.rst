.. ------------------------------------------------------------------
.. code_noise.rst   Attempts at one LSB of code noise per conversion
.. ------------------------------------------------------------------

=================================
Code noise of a single conversion
=================================

The project's rows code_noise_low and code_noise_high hold the code noise of one two-pulse conversion to at most 1 LSB rms at 7.82 and 11.79 pF, at tt, slow and fast, with the counter's quantisation and the kT/C of each release included. The figures are estimates of the noise bench (benches/noise.sp with tcl/noise.tcl). Before this work one conversion carried 2.6 and 3.7 LSB at tt and 3.8 and 5.5 LSB at fast (leaves extracted, commit 4e6b824). The floor set by the charge of each pulse is 1024 sqrt(F) sqrt(NX + NX^2/NREF) / dN with N = C VTH / q, so the trip was raised and both noise sources were worked on.

1 Attempts
==========

Each attempt is summarised in the table below with the figures at 11.79 pF.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Attempt
     - Change
     - Result
   * - 1
     - Reference M1 at 0.5/20 um and a 4/4 um PMOS unit. Detector input as a stacked pair over a diode (3.5/10 um) with a 3/1.2 um gate on the starved node, starving PMOS still two plain copies of VBP. Mirror output unit 80/4 um over 0.95 MOhm of rppd.
     - The charging current's noise factor F fell from about 6 to 0.65 (tt), 0.58 (slow) and 1.06 (fast), leaves extracted with the old detector. The detector's part stayed at 1.44, 1.06 and 3.10 LSB (schematic, with the old mirror), 73 to 80% of its power at 100 kHz being the reference's noise on VBP through the starving PMOS.
   * - 2
     - The starving PMOS as 16 fingers of the 4/4 um VBP unit over six rppd segments in the source, so that VBP's noise and the PMOS' own are divided by (1 + gm RS) squared.
     - The detector's part fell by about two at tt. A 128/4 um starving device over eight segments lowered the noise further but failed the detector bench's kick test at fast, because its drain capacitance kept the starved node from recovering within 2 us.
   * - 3
     - Starving PMOS 64/4 um over 0.3 MOhm, input pair 2.5/10 um to hold the trip, and no added capacitance on the starved node once drawn, because the drain bar alone brought the delay bend at slow to 0.029%.
     - Schematic, before the layout: 0.995, 0.736 and 1.502 LSB at tt, slow and fast, the detector's part 0.688, 0.446 and 1.124. With the reference's noise and RS silenced one at a time at fast, the input pair alone left 0.53 to 0.55 LSB of detector noise, above its 0.45 LSB budget whatever the starving current does.

2 Outcome
=========

The rows code_noise_low and code_noise_high stay in signoff/pending, because the estimate misses 1 LSB at fast after three attempts. The cause is the detector's own input pair: at fast its noise alone is above the 0.45 LSB share that the budget leaves it, and the lower trip at fast (about 0.44 V against 0.55 V at tt) raises both the floor and the detector's part. A higher trip at fast, or an input pair with less noise at the same trip, is needed; neither fits the sizing of the present detector without breaking the delay bend or the span. The figures of each corner on the drawn leaves are printed by the noise bench of every sign-off run. In the run of .ci/run on a fresh clone of commit fb1fa4e (leaves extracted) they are 0.717, 0.521 and 1.059 LSB at 7.82 pF and 0.984, 0.714 and 1.465 LSB at 11.79 pF at tt, slow and fast, the detector's part at 11.79 pF being 0.678, 0.412 and 1.083 LSB.
