.. ------------------------------------------------------------------
.. clock_source.rst   Attempts at an analog clock in the conversion bench
.. ------------------------------------------------------------------

=====================================
Analog clock in the conversion bench
=====================================

The specification asks that benches feed clocks through a real source impedance with real edges. The conversion bench runs the whole circuit for 280 us with the controller in d_cosim, and its 100 MHz clock is made in the event domain. Each attempt below fed the controller from an analog source through sg13g2_buf_2 on VDDD and an adc_bridge instead, at tt on the schematic leaves, with the sign-off's options (reltol 1e-4, gear, trtol 1) unless stated. The machine's eight cores were shared with other runs during these attempts, so the times are indicative.

1 Attempts
==========

Each attempt is summarised in the table below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Clock source
     - Result
   * - 1
     - Pulse of 100 ps edges, 50 Ohm, 50 fF at the buffer input
     - Whole bench stopped unfinished after 29 minutes of CPU.
   * - 2
     - Pulse of 0.5 ns edges, 50 Ohm, 50 fF, trtol 7 in the deck
     - Whole bench stopped unfinished after 23 minutes of CPU.
   * - 3
     - Pulse of 0.3 ns edges, 1 kOhm, no added capacitance
     - Whole bench stopped unfinished after 17 minutes of CPU. Its first 20 us took 380 s and 184,322 time points, against 10 s and 10,057 points with the event-domain clock. In steady state, from windows of 3 and 6 us after a 1 us supply ramp, each microsecond simulated cost 10,500 points and 28 s. Trtol 7 alone left the points of a 4 us window unchanged (20,777). With reltol 1e-3, trapezoidal integration and trtol 7 a microsecond cost 4,800 points and 17 s.

The clock path alone (source, buffer and 5 fF) took 105 time points a cycle with the sign-off's options, 60 with reltol 1e-3 and 34 with reltol 1e-3 and trtol 7. A sine source, slower edges and a heavier buffer load did not lower it. Every point of the whole bench solves the whole core, so the 280 us run would take about 80 minutes a corner at best, against the 30 minutes that the whole of CI is given.

2 Outcome
=========

The conversion bench keeps the event-domain clock, and clock_source stays in signoff/pending with these figures. Every input of the analog core (DISCH, MODE, TEST) still reaches it through kit cells with real edges, and the controller's clock touches no analog node.
