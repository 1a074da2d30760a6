.. ------------------------------------------------------------------
.. crossings.rst   Shortest benches at the corner crossings
.. ------------------------------------------------------------------

===================
Discrat crossings
===================

1 Runs
======

Each block's shortest bench was run once at the crossings that the supply, temperature and passive ranges allow, outside CI, by ``make crossings`` (configuration benches/crossings.toml). The configuration takes the same layout keys as signoff/discrat.toml, so every figure below is from the drawn leaves, extracted by Magic, with the benches on the project's own blocks. The crossings are defined in the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_typical_passives
     - ss
     - 1.08 V
     - -20 C
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold_bcs
     - ff
     - 1.32 V
     - -20 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

2 Results
=========

The worst figure of each bench over the five crossings is listed below with the crossing where it occurred. The detector's trip voltage leaves the project's 0.3 to 0.5 V window at two crossings, and section 3 says why it is listed rather than mended. No other figure misses its row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Crossing
   * - linearity.nonlinearity_pct
     - at most 0.1 %
     - 0.0118 %
     - ff_cold_bcs
   * - linearity.span_us
     - at least 10.24 us
     - 12.72 us
     - ff_cold_bcs
   * - startup.settle_us
     - at most 30 us
     - 12.68 us
     - ff_wcs
   * - startup.held_settle_us
     - at most 30 us
     - 6.50 us
     - ff_wcs
   * - refloop.phase_margin_deg
     - at least 45 deg
     - 76.0 deg
     - ss_bcs
   * - refloop.headroom_mv
     - at least 50 mV
     - 67.4 mV
     - ff_wcs
   * - mirror.rout_gohm
     - at least 1 GOhm
     - 12.7 GOhm
     - ss_bcs
   * - mirror.headroom_v
     - at most 0.3 V
     - 0.171 V
     - ff_hot_low_supply
   * - detector.vth_v
     - 0.3 to 0.5 V
     - 0.281 to 0.509 V (missed)
     - ff_wcs, ss_bcs
   * - detector.bend_pct
     - at most 0.03 %
     - 0.0157 %
     - ff_wcs
   * - switch.settle_us
     - at most 2 us
     - 0.35 us
     - ff_hot_low_supply

The shortest span is at ff, -20 C with bcs passives, as the plan expected, and it keeps 24% margin to the limit. The reference headroom is smallest at ff, 85 C with wcs passives, where IR falls to 86 nA. The latch held PULSE low after a forced second crossing at every crossing.

3 Detector trip voltage
=======================

The trip voltage follows the threshold of the input NMOS and the starving current, which the reference sets. At ss with bcs passives and -20 C the reference gives 232 nA and the trip voltage is 0.509 V, and at ff with wcs passives and 85 C it gives 86 nA and 0.281 V. Both move the way the NMOS threshold moves, so they add rather than cancel. The window of 0.3 to 0.5 V is the project's own target, and the figures that it serves hold at both crossings: the span is 12.9 and 22.9 us against 10.24 us, the nonlinearity 0.0089% and 0.0114%, and the bend of the detector delay 0.0070% and 0.0157%. The mirror keeps its output saturated to within 0.17 V of VDDA, far above a trip voltage of 0.51 V. The case is listed in signoff/pending (crossing_detector_threshold) and not mended in this cut.
