.. ------------------------------------------------------------------
.. datasheet.rst   Discrat capacitance-to-time front end datasheet
.. ------------------------------------------------------------------

===========================================================
Discrat ratiometric capacitance-to-time front end, SG13G2
===========================================================

1 Description
=============

Discrat converts a 7.82 to 11.79 pF pressure transducer into the ratio of two pulse widths on IHP SG13G2 low-voltage devices. A current of about 100 nA from a high-swing cascode PMOS mirror charges the sense node SENSE through the transducer, and a current-starved threshold detector ends the pulse when SENSE crosses its trip voltage VTH of about 0.4 V. The same current and detector then time an on-chip 9 pF reference capacitor CREF. The controller counts both pulses with a 100 MHz clock and delivers NX and NREF. Their ratio is the measurement:

.. code-block:: text

   T = (C + CW + CP) * VTH / I + TD(slope),   slope = I / (C + CW + CP)
   NX / NREF ~ TX / TREF

C is the selected capacitor, CW the wiring and pin load on that capacitor's own net, CP the capacitance that SENSE carries in every mode and TD the detector delay. The current, the trip voltage and the constant part of the detector delay cancel in the ratio. CP, CW and the pin load add an offset that a single-point calibration removes. Only the slope dependence of TD bends the ratio against CX.

The core draws about 0.6 uA from VDDA during a conversion and takes under 110 us for both pulses at 11.79 pF. A test mode converts an on-chip 4 pF check capacitor CCHK in place of the transducer and brings the raw pulse out, so that a production tester can check the whole chain without a transducer.

2 Block diagram
===============

The analog core has five leaf cells, joined at the level discrat_core. The controller discrat_ctrl is synthesised logic on VDDD.

.. code-block:: text

   CLK,RST_N,START,TEST --> [discrat_ctrl] --DISCH,MODE,TEST--> [discrat_switch] --CX pin--> transducer
                                 ^                                 |  |  |
                                 |                              SENSE CREF CCHK
                             PULSE                                 |  [discrat_caparray]
   [discrat_iref] --VBP,VBN--> [discrat_mirror] --I--> SENSE --> [discrat_detector] --PULSE--> pin

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Function
   * - discrat_iref
     - Self-biased VGS current reference with an rppd resistor, a single long-channel PMOS mirror and a start-up that draws no current once the loop runs
   * - discrat_mirror
     - High-swing cascode PMOS output mirror charging SENSE
   * - discrat_switch
     - Transmission-gate discharge switch, three select gates of one size, a ground switch on each capacitor, select decode
   * - discrat_detector
     - Current-starved inverter on SENSE, restoring inverter, latch that forms PULSE from the release to the first crossing, output buffer
   * - discrat_caparray
     - Thirteen 1 pF cap_cmim units in a common-centroid grid, nine in CREF and four in CCHK, with a ring of dummies
   * - discrat_ctrl
     - Two-flop synchronisers on START, TEST and PULSE, the conversion sequence, two 16-bit counters, rise and length time-outs

3 Pins
======

The pins of the analog core are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - VDDA
     - supply
     - Analog supply, 1.08 to 1.32 V
   * - VSS
     - supply
     - Ground, also the bottom plates of the array
   * - DISCH
     - input
     - High discharges SENSE and the selected capacitor; falling starts a pulse
   * - MODE
     - input
     - High selects CREF, low selects CX or CCHK
   * - TEST
     - input
     - With MODE low, high selects CCHK in place of CX
   * - CX
     - analog
     - Transducer pin, the transducer's other plate on VSS
   * - PULSE
     - output
     - High from the release until SENSE first crosses VTH, on VDDA levels

The pins of the controller are listed below. The controller runs on VDDD at the same voltage as VDDA.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - 100 MHz count clock
   * - RST_N
     - in
     - Reset, asserted low asynchronously, released on the clock
   * - START
     - in
     - Starts a conversion when idle; ignored while busy and for 2,000 cycles after reset
   * - TEST
     - in
     - Converts CCHK in place of CX; must be steady while START is high
   * - NX[15:0], NREF[15:0]
     - out
     - Transducer and reference pulse widths in clock cycles
   * - DONE
     - out
     - High for one cycle when both counts are valid, or with ERROR
   * - ERROR
     - out
     - A pulse was high before its release, did not rise within 8 cycles, or ran past 20,000 cycles
   * - PULSE
     - in
     - Raw pulse from the core, synchronised by two flops

4 Operating conditions
======================

The conditions under which the characteristics of section 5 hold are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply VDDA and VDDD
     - 1.08
     - 1.32
     - V
   * - Temperature
     - -20
     - 85
     - C
   * - Transducer capacitance, behind 0.5 pF of pad and trace
     - 7.82
     - 11.79
     - pF
   * - Clock frequency
     -
     - 100
     - MHz

The corners used throughout are tt (1.2 V, 27 C, typical passives), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

5 Electrical characteristics
============================

CHARACTERISTICS

6 Conversion timing
===================

A conversion begins when START is seen high after two flops. The controller selects CX (or CCHK in test mode), holds DISCH high for 400 cycles (4 us) and releases it on a clock edge. PULSE rises within a few nanoseconds and falls when SENSE crosses VTH. The synchronised PULSE must be low in the cycle before the release and high within 8 cycles after it, and the count runs from the first cycle at which it is high to the first at which it is low, so both edges see the same latency. The controller then raises DISCH, selects CREF one cycle later, waits another 400 cycles and counts the reference pulse in the same way. DONE is high for one cycle when both counts are valid.

.. image:: datasheet_conversion.png
   :alt: SENSE, PULSE and DISCH during one conversion at tt

CONVERSION_FIGURE

The sequence of one conversion is listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Phase
     - Length
     - State
   * - START to the first release, through the synchroniser
     - 403 cycles
     - DISCH high, MODE low
   * - Transducer pulse
     - TX
     - DISCH low, PULSE high
   * - Discharge of CREF
     - 401 cycles
     - DISCH high, MODE high from the second cycle
   * - Reference pulse
     - TREF
     - DISCH low, PULSE high
   * - DONE
     - 1 cycle
     - DISCH high, MODE high

7 Test mode
===========

With TEST high at START, the check capacitor CCHK of 4.00 pF is converted in place of the transducer, against CREF as usual. CCHK and CREF are made of the same 1 pF units in one common-centroid array, so their ratio is set by the unit count and stays within 0.3% of its mismatch-free value over 20 mismatch samples. PULSE is brought out at its own pin, so a tester can measure both pulse widths directly. A stuck-high detector, a dead reference and a transducer pin shorted to VDDA or VSS each end the conversion with ERROR.

TESTMODE

8 Model
=======

MODEL

9 Noise estimate
================

NOISE

10 Layout
=========

LAYOUT

11 Not met
==========

NOTMET

12 Later work
=============

A single-point calibration of CREF and a linearisation from the transducer's capacitance to pressure are later work, to be run on the model. Neither is built, and the ratio reported here is uncalibrated.
