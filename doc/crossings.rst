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

The worst figure of each bench over the five crossings is listed below with the crossing where it occurred (``make crossings`` in the working tree on commit 2be99cd, drawn leaves extracted). The reference's headroom misses its row at the two cold ss crossings, and section 3 says why. No other figure misses its row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Crossing
   * - linearity.nonlinearity_pct
     - at most 0.1 %
     - 0.0250 %
     - ff_wcs
   * - linearity.span_us
     - at least 10.24 us
     - 11.50 us
     - ff_hot_low_supply
   * - startup.settle_us
     - at most 30 us
     - 20.13 us (three crossings)
     - ss_cold_typical_passives
   * - startup.held_settle_us
     - at most 30 us
     - 9.25 us (three crossings)
     - ff_hot_low_supply
   * - refloop.phase_margin_deg
     - at least 45 deg
     - 74.4 deg
     - ss_bcs
   * - refloop.headroom_mv
     - at least 50 mV
     - 26.0 mV (missed), 48.8 mV (missed)
     - ss_bcs, ss_cold_typical_passives
   * - mirror.rout_gohm
     - at least 1 GOhm
     - 27.8 GOhm
     - ff_hot_low_supply
   * - mirror.headroom_v
     - at most 0.3 V
     - 0.233 V
     - ff_hot_low_supply
   * - mirror.trip_margin_v
     - at least 0.1 V
     - 0.230 V
     - ss_bcs
   * - detector.vth_v
     - printed
     - 0.400 to 0.682 V
     - ff_wcs, ss_bcs
   * - detector.bend_pct
     - at most 0.03 %
     - 0.0251 %
     - ss_cold_typical_passives
   * - switch.settle_us
     - at most 2 us
     - 0.94 us
     - ss_bcs
   * - switch.ron_kohm
     - at most 10 kOhm
     - 4.75 kOhm
     - ss_bcs
   * - switch.leak_sense_na
     - printed
     - 4.62 nA
     - ff_hot_low_supply
   * - array.test_offset_pct
     - printed
     - 0.0014 %
     - ff_cold_bcs

The start-up bench had finished at three crossings (ss_cold_typical_passives, ff_hot_low_supply, ff_cold_bcs) when this was written, and its runs at ss_bcs and ff_wcs are not reported. The shortest span is at ff, 85 C and 1.08 V with bcs passives, 12% over the limit. The trip voltage spreads from 0.400 to 0.682 V and the reference current from 164 to 301 nA over the crossings, and the span stays between 11.5 and 22.4 us because the two track each other. The mirror stays saturated at least 0.23 V above the trip at every crossing. The latch held PULSE low after a forced second crossing at every crossing.

3 Reference headroom at cold ss
===============================

The follower M2 of the reference runs out of drain-source margin when the reference current is highest and the thresholds are high. At ss and -20 C the reference gives 301 nA with bcs passives and 263 nA with typical passives, and the smallest margin over saturation in the loop is 26.0 and 48.8 mV against the project's 50 mV (reference_headroom). At the slow corner, with wcs passives, it is met. The loop still settles and keeps 74 to 75 degrees of phase margin there, and the span and nonlinearity hold. The cause is the raised VGS of the 0.5/20 um M1 with the 4/4 um PMOS unit above it. A wider PMOS unit would lower VBP and give the follower room, but every copy of that unit in the mirror and the detector would have to follow. The case is listed in signoff/pending (crossing_reference_headroom).
