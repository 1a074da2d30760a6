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
     - High discharges SENSE and the selected capacitor, falling starts a pulse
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
     - Starts a conversion when idle, ignored while busy and for 2,000 cycles after reset
   * - TEST
     - in
     - Converts CCHK in place of CX, steady while START is high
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

Every figure below comes from the sign-off runs that .ci/run made on a fresh clone of commit db08ac6. The run on a fresh clone of 23712d5, which adds this datasheet and the resistor_noise row, gave every figure identical. The netlist column names what was simulated: leaves extracted is signoff/discrat.toml, with the five drawn leaves extracted by Magic (capacitance only) and joined by the core level with wire loads typed from the core's extraction. Core extracted is signoff/discrat_core.toml, with the whole drawn core extracted flat. Model is the real-number model with its parameters from block runs at the same corner. Typical is the tt corner, and min and max are taken over tt, slow and fast.

The conversion characteristics are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 8 8 8 10 26

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Netlist, bench
   * - Ratio nonlinearity, 7.82 to 11.79 pF, end-point line, of span
     -
     - 0.0116
     - 0.0117
     - %
     - core extracted, linearity
   * - Transducer pulse span, 7.82 to 11.79 pF
     - 15.04
     - 15.04
     - 17.98
     - us
     - core extracted, linearity
   * - Ratio change at 10 pF, VDDA and VDDD 1.08 to 1.32 V
     -
     - 0.0062
     - 0.0121
     - %
     - core extracted, supply
   * - Ratio change at 10 pF, -20 to 85 C
     - 0.044
     - 0.055
     - 0.055
     - %
     - leaves extracted, temperature
   * - Two-pulse conversion, START to DONE, 11.79 pF
     - 89.6
     - 89.6
     - 101.6
     - us
     - core extracted, conversion
   * - NX/NREF against TX/TREF, 11.79 pF
     -
     - 0.0023
     - 0.0153
     - %
     - core extracted, conversion
   * - NX/NREF against (CX + 0.5 pF) / 9 pF, 11.79 pF
     -
     - 0.20
     -
     - %
     - leaves extracted, conversion (tt only)
   * - Test-mode ratio against its mismatch-free value, 20 seeds
     -
     -
     - 0.071
     - %
     - leaves extracted, mismatch (tt only)
   * - Code nonlinearity, 64 points, least-squares line
     - 0.33
     - 0.36
     - 0.36
     - LSB
     - model, model
   * - Code nonlinearity, every code (4,097 steps)
     - 0.35
     - 0.42
     - 0.42
     - LSB
     - model, make sweep
   * - Missing codes, every code
     -
     - 0
     - 0
     -
     - model, make sweep
   * - Model ratio against the transistors, 11.79 pF
     -
     - 0.0009
     - 0.0041
     - %
     - leaves extracted and model, model

The analog characteristics of the blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 8 8 8 10 26

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Netlist, bench
   * - Mean VDDA current during a conversion, 1.2 V
     -
     - 0.61
     -
     - uA
     - leaves extracted, conversion (tt only)
   * - Charging current at the trip voltage, net of switch leakage
     - 67.8
     - 107.0
     - 121.9
     - nA
     - leaves extracted, model
   * - Switch leakage on SENSE at the trip voltage
     -
     - 0.32
     - 18.1
     - nA
     - leaves extracted, model
   * - Detector trip voltage
     - 0.315
     - 0.410
     - 0.482
     - V
     - leaves extracted, detector
   * - Bend of the detector delay, of a 16 us span
     -
     - 0.0086
     - 0.0125
     - %
     - leaves extracted, detector
   * - CREF
     - 8.116
     - 8.989
     - 9.870
     - pF
     - extracted array, array (typ) and model (min, max)
   * - CCHK
     - 3.612
     - 4.001
     - 4.391
     - pF
     - extracted array, array (typ) and model (min, max)
   * - Capacitance common to both pulses, 11.79 pF
     -
     - 0.069
     -
     - pF
     - leaves extracted, conversion (tt only)
   * - Output mirror resistance, V(SENSE) 0.2 to 0.6 V
     - 16.8
     - 39.0
     - 61.0
     - GOhm
     - leaves extracted, mirror
   * - Output mirror headroom below VDDA
     - 0.152
     - 0.164
     - 0.172
     - V
     - leaves extracted, mirror
   * - Discharge path resistance, 100 nA
     - 1.13
     - 1.13
     - 1.28
     - kOhm
     - leaves extracted, switch
   * - SENSE settled within 0.1 mV after DISCH
     - 0.27
     - 0.27
     - 0.29
     - us
     - leaves extracted, switch
   * - Reference settled within 1% from the start of a 10 us supply ramp
     - 10.4
     - 10.4
     - 13.1
     - us
     - leaves extracted, startup
   * - Phase margin of the reference loop
     - 77.5
     - 83.0
     - 87.8
     - deg
     - leaves extracted, refloop

The controller's figures are listed below. The flow times the routed controller at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Parameter
     - Value
     - Unit
     - Run
   * - Worst setup slack at 100 MHz (slow)
     - 6.76
     - ns
     - flow
   * - Worst hold slack (fast)
     - 0.128
     - ns
     - flow
   * - Violations after detailed routing
     - 0
     -
     - flow
   * - Standard-cell area, 426 cells, 40% utilization
     - 8,070
     - um2
     - flow
   * - Failures of the controller testbench, 146 checks
     - 0
     -
     - controller
   * - Outputs unknown after reset, 26,785 samples
     - 0
     -
     - controller

The ratio itself moves between corners with the cap corners of the MIM and with CP and CW (section 8). The curves below show the ratio and its departure from the end-point line at the three corners, on the leaves extracted (linearity bench).

.. image:: datasheet_ratio.png
   :alt: TX/TREF against CX at tt, slow and fast

.. image:: datasheet_departure.png
   :alt: Departure of the ratio from its end-point line at tt, slow and fast

6 Conversion timing
===================

A conversion begins when START is seen high after two flops. The controller selects CX (or CCHK in test mode), holds DISCH high for 400 cycles (4 us) and releases it on a clock edge. PULSE rises within 1 ns and falls when SENSE crosses VTH. The synchronised PULSE must be low in the cycle before the release and high within 8 cycles after it, and the count runs from the first cycle at which it is high to the first at which it is low, so both edges see the same latency. The controller then raises DISCH, selects CREF one cycle later, waits another 400 cycles and counts the reference pulse in the same way. DONE is high for one cycle when both counts are valid.

The picture below shows SENSE, PULSE and DISCH through the second conversion of the conversion bench at tt, 11.79 pF, on the leaves extracted. The transducer pulse is 47.0 us and the reference pulse 34.5 us.

.. image:: datasheet_conversion.png
   :alt: SENSE, PULSE and DISCH during one conversion at tt

The sequence of one conversion is listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Phase
     - Length
     - State
   * - START to the first release, through the synchroniser
     - 402 to 403 cycles
     - DISCH high, MODE low
   * - Transducer pulse
     - TX
     - DISCH low, PULSE high
   * - Discharge of CREF
     - 400 cycles
     - DISCH high, MODE high from the second cycle
   * - Reference pulse
     - TREF
     - DISCH low, PULSE high
   * - DONE
     - 1 cycle
     - DISCH high, MODE high

7 Test mode
===========

With TEST high at START, the check capacitor CCHK of 4.00 pF is converted in place of the transducer, against CREF as usual. CCHK and CREF are made of the same 1 pF units in one common-centroid array, so their ratio is set by the unit count. Over 20 mismatch samples at tt the test-mode ratio stays within 0.071% of its mismatch-free value (mismatch bench, leaves extracted). PULSE is brought out at its own pin, so a tester can measure both pulse widths directly. A stuck-high detector, a dead reference and a transducer pin shorted to VDDA or VSS each end the conversion with ERROR.

8 Model
=======

discrat_model (model/discrat_model.sv) is a real-number SystemVerilog model of the analog core with the core's logic pins and a real input for CX. At each release it computes the pulse from the equation of section 1, with the current I(V) integrated from SENSE's start voltage to VTH, so that the mirror's output resistance and the switch leakage are carried. It reads its parameters from a file that the model bench (benches/model.tcl) writes at each corner from block runs on the same netlists that the sign-off simulates: the charging current against V(SENSE) in each mode, the trip voltage, the detector delay on the mirror's own ramp at five capacitances from 7.82 to 11.79 pF, and CP, CW of each mode, CREF and CCHK from ramps of SENSE by a fixture source with the selected net driven alike. No parameter is fitted to a run of the whole converter. The bench then runs the model with discrat_ctrl in Icarus at 64 capacitances and the transistor core at 11.79 pF.

The parameters at each corner are listed below (model bench, leaves extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - slow
     - fast
   * - VTH (V)
     - 0.4055
     - 0.4791
     - 0.3073
   * - I at VTH (nA)
     - 107.0
     - 121.9
     - 67.8
   * - CP (fF)
     - 32.5
     - 32.1
     - 33.5
   * - CW on CX, with the 0.5 pF pad (fF)
     - 512.2
     - 512.8
     - 511.5
   * - CW on CREF (fF)
     - 6.9
     - 7.0
     - 6.9
   * - CW on CCHK (fF)
     - 7.9
     - 8.1
     - 7.8
   * - CREF (pF)
     - 8.993
     - 9.870
     - 8.116
   * - CCHK (pF)
     - 4.001
     - 4.391
     - 3.612
   * - TD at 7.82 and 11.79 pF (ns)
     - 281.4, 290.5
     - 231.2, 236.7
     - 340.5, 335.6
   * - Bend of TD over the range (ns)
     - 1.77
     - 1.43
     - 2.08
   * - Model ratio at 11.79 pF
     - 1.362807
     - 1.243425
     - 1.507515
   * - Transistor ratio at 11.79 pF
     - 1.362796
     - 1.243406
     - 1.507577

The model's ratio agrees with the transistors within 0.0041% at every corner. Its absolute pulse widths run 0.03 to 0.19% long, because the selected capacitor trails SENSE through its select gate and VBP drifts late in the ramp. Both pulses share that error, so the ratio keeps it to about 0.0002%. At fast the switch leakage (18 nA) and the output resistance would move the ratio by 0.048% and 0.019% if the model left them out.

The code nonlinearity over 64 points from the model is shown below at each corner. It is mostly the 100 MHz quantisation of the two counts. The detector delay bends by 1.4 to 2.1 ns over the range, about 0.1 LSB. `make sweep` converts every code of the span with the same parameters, 4,097 steps a corner, and records the result in doc/sweep.rst: no code is missing at any corner.

.. image:: datasheet_codes.png
   :alt: Code departure from its least-squares line over 64 points, model

A planted fault shows that the model follows the detector's slope term. With the restoring inverter drawn as 2 um by 30 um devices, in the schematic and the layout alike (tests/faults/detector_restore_long.patch), the faults group of the same sign-off run found a code nonlinearity of 1.34 LSB at fast and 1.23 LSB at slow, so row code_inl fails. In a run of the model bench on a patched copy at fast, the detector delay grew to 5.7 us at 7.82 pF and 5.9 us at 11.79 pF, and the model still agreed with the transistors within 0.05%.

9 Noise estimate
================

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of a conversion is an estimate from .noise (benches/noise.sp). The mirror's output current noise is read with SENSE held at VTH/2 and 0.9 VTH, and the detector's input-referred noise at its DC trip point. The current noise is averaged over each pulse, the detector noise is sampled at each pulse's end, and the two pulses are taken 4.04 us apart, so that slow noise largely cancels in the ratio. The kit's rppd resistor makes thermal noise in .noise, equal to an ideal resistor of its value (row resistor_noise).

The estimates at each corner are listed below (noise bench in the sign-off run of .ci/run on 23712d5, leaves extracted).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Estimate
     - tt
     - slow
     - fast
   * - Mirror current noise at 100 kHz (pA/rtHz)
     - 0.33
     - 0.32
     - 0.35
   * - Detector input noise at 100 kHz (nV/rtHz)
     - 306
     - 237
     - 457
   * - Detector noise at the crossing (uV rms)
     - 288
     - 258
     - 330
   * - Pulse jitter, CREF (ns rms)
     - 42
     - 42
     - 68
   * - Pulse jitter, 11.79 pF (ns rms)
     - 57
     - 52
     - 100
   * - Code noise, 7.82 pF (LSB rms)
     - 2.5
     - 2.1
     - 3.8
   * - Code noise, 11.79 pF (LSB rms)
     - 3.7
     - 3.0
     - 5.5

A single conversion therefore carries 2 to 5.5 LSB rms of noise, so the 10-bit code is only reached by averaging, about 16 conversions at tt and 32 at fast. The detector is the larger part (3.0 of 3.7 LSB at tt, 11.79 pF). Most of its noise power is the reference's noise reaching the starved inverter through the starving PMOS on VBP, and filtering VBP and VBN at the detector would cut it. The mirror's own current noise gives 2.1 LSB at tt.

10 Layout
=========

The core is drawn in Magic, one script per leaf cell and one for discrat_core, and measures 325.4 by 153.1 um (49,798 um2). The array stands at the right, the switch between the array and the CX pin at the left edge, the mirror and detector over the switch and the reference at the top left. The kit's DRC deck finds no error on the core, netgen matches it with its schematic, and the project's own measurement of LU.b and the wide-metal spacing rules finds no violation. The routed controller is a separate block of 426 standard cells.

.. image:: core_layout.png
   :alt: Discrat core layout

11 Not met
==========

Every row of the specification is met at every corner. Two items of the project stay open in signoff/pending. The conversion bench clocks the controller from an XSPICE oscillator, because an analog 100 MHz source through a kit buffer would take about two hours a corner (three attempts in doc/attempts/clock_source.rst). The detector's trip voltage leaves the project's own 0.3 to 0.5 V window at two corner crossings, 0.509 V at ss, -20 C with bcs passives and 0.281 V at ff, 85 C with wcs passives, while span, nonlinearity and the delay bend hold there (doc/crossings.rst).

The code noise of section 9 has no limit in the specification, but it is above 1 LSB for a single conversion.

12 Later work
=============

A single-point calibration of CREF and a linearisation from the transducer's capacitance to pressure are later work, to be run on the model. Neither is built, and the ratio reported here is uncalibrated.
