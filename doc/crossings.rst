.. ------------------------------------------------------------------
.. crossings.rst   Shortest benches at the corner crossings
.. ------------------------------------------------------------------

===================
Discrat crossings
===================

1 Runs
======

Each block's shortest bench was run once at the crossings that the supply, temperature and passive ranges allow, outside CI, by ``make crossings`` (configuration benches/crossings.toml). Every figure below is from the schematic. The crossings are defined in the table below.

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

The worst figure of each bench over the five crossings is listed below with the crossing where it occurred. No block stopped working and no row was missed, so no crossing was added as a row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Crossing
   * - linearity.nonlinearity_pct
     - at most 0.1 %
     - 0.0121 %
     - ff_cold_bcs
   * - linearity.span_us
     - at least 10.24 us
     - 12.76 us
     - ff_cold_bcs
   * - startup.settle_us
     - at most 30 us
     - 12.25 us
     - ff_wcs
   * - startup.held_settle_us
     - at most 30 us
     - 5.66 us
     - ff_wcs
   * - refloop.phase_margin_deg
     - at least 45 deg
     - 69.9 deg
     - ss_bcs
   * - refloop.headroom_mv
     - at least 50 mV
     - 66.8 mV
     - ff_wcs
   * - mirror.rout_gohm
     - at least 1 GOhm
     - 23.0 GOhm
     - ss_bcs
   * - mirror.headroom_v
     - at most 0.3 V
     - 0.183 V
     - ff_wcs
   * - detector.vth_v
     - 0.3 to 0.5 V
     - 0.349 to 0.462 V
     - ff_wcs, ss_bcs
   * - switch.settle_us
     - at most 2 us
     - 0.35 us
     - ff_hot_low_supply

The shortest span is at ff, -20 C with bcs passives, as the plan expected, and it keeps 25% margin to the limit. The reference headroom is smallest at ff, 85 C with wcs passives, where IR falls to 84 nA and M2's drain margin to 67 mV.
