# Discrat

Discrat is a ratiometric capacitance-to-time front end on IHP SG13G2 for a harvester-powered pressure node. A constant current of about 100 nA charges a sense node through a 7.82 to 11.79 pF transducer, and a current-starved threshold detector ends the pulse when the node crosses about 0.4 V. The same current and detector then convert an on-chip 9 pF reference. A controller counts both pulses with a 100 MHz clock, and the ratio NX/NREF is the measurement, so the current, the threshold and the constant part of the detector delay cancel. The output current comes from a high-swing cascode PMOS mirror, which keeps the current a function of the sense voltage alone up to 0.16 V below the supply.

```
CLK,RST_N,START,TEST --> [discrat_ctrl] --DISCH,MODE,TEST--> [discrat_switch] --CX pin--> transducer
                              ^                                 |  |  |
                              |                              SENSE CREF CCHK
                          PULSE                                 |  [discrat_caparray]
[discrat_iref] --VBP,VBN--> [discrat_mirror] --I--> SENSE --> [discrat_detector] --PULSE--> pin
```

## 1 Results

The figures below come from the whole `signoff run signoff/discrat.toml` that .ci/run made on a fresh clone of commit b77543f, on the schematic (transistor netlists from xschem, kit devices with junction areas and estimated wire loads). A run in the working tree before it gave the same values to every printed digit. No layout exists yet, so every row that the specification requires on the extracted layout is held on the schematic here and listed as open in signoff/pending. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

| Row of the specification | Limit | tt | slow | fast |
|---|---|---|---|---|
| Ratio nonlinearity, 7.82 to 11.79 pF, of span | at most 0.1 % | 0.0099 | 0.0086 | 0.0094 |
| Transducer pulse span | at least 10.24 us | 15.09 | 15.63 | 18.05 |
| Ratio drift at 10 pF, 1.08 to 1.32 V | at most 0.2 % | 0.0060 | 0.0025 | 0.0117 |
| Two-pulse conversion, START to DONE | at most 200 us | 90.0 | 96.4 | 102.0 |
| Mean analog current during conversion | at most 3 uA | 0.60 | | |
| Test-mode ratio against mismatch-free, 20 seeds | at most 0.3 % | 0.071 (worst) | | |
| Code nonlinearity, model | at most 1 LSB | not built | not built | not built |
| Model ratio against transistors | at most 0.1 % | not built | | |
| Reference settled after a 10 us ramp | at most 30 us | 10.3 | 12.4 | 11.6 |
| Phase margin of the reference loop | at least 45 deg | 78.4 | 72.2 | 84.3 |
| Whole circuit, NX/NREF against (CX + 0.5 pF) / 9 pF | at most 2 % | 0.25 | | |
| Whole circuit, NX/NREF against TX/TREF | at most 0.1 % | 0.0025 | 0.0004 | 0.0022 |
| Ratio drift at 10 pF, -20 to 85 C (stretch) | at most 0.1 % | 0.054 | 0.044 | 0.047 |

The project's own rows, from the same run, are listed below.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Reference settled from zero current, steady supply | at most 30 us | 3.5 | 4.3 | 4.0 |
| Reference settled after a 10 ms ramp | at most 30 us | 0 | 0 | 0 |
| Smallest saturation margin in the reference | at least 50 mV | 272 | 147 | 93 |
| Output mirror resistance | at least 1 GOhm | 42.6 | 23.0 | 47.5 |
| Output mirror headroom below VDDA | at most 0.3 V | 0.164 | 0.146 | 0.183 |
| Detector trip voltage | 0.3 to 0.5 V | 0.406 | 0.462 | 0.348 |
| Bend of the detector delay, of a 16 us span | at most 0.03 % | 0.0092 | 0.0071 | 0.0100 |
| CREF | 8.973 to 9.027 pF | 8.996 | | |
| CCHK | 3.988 to 4.012 pF | 4.002 | | |
| V(CX) at the reference release | at most 1 mV | 0.00008 | 0.0011 | 0.00008 |
| V(CCHK) at the reference release | at most 1 mV | 0.0002 | 0.0001 | 0.0006 |
| Capacitance common to both pulses | at most 0.3 pF | 0.085 | | |
| SENSE settled within 0.1 mV after DISCH | at most 2 us | 0.27 | 0.30 | 0.29 |
| Discharge path resistance | at most 10 kOhm | 1.13 | 1.15 | 1.27 |
| First conversion after power-up against a settled one | at most 0.1 % | 0.0002 | 0 | 0.0002 |

The whole of that .ci/run, with an empty HOME, took 3 minutes 36 seconds on 8 cores, and its slowest bench was the whole-circuit conversion at fast, 2 minutes 31 seconds on one thread. The sign-off alone took 3 minutes 20 seconds in the working tree. The planted start-up fault (tests/faults/iref_startup.patch) is caught by the row of the held start-up. With the transducer pin tied to VDDA or to VSS, every conversion ends with DONE and ERROR (`make shorts`, tt, schematic). The corner crossings are in doc/crossings.rst.

## 2 Tools

The project needs the chip tools of this machine: ngspice with the IHP SG13G2 kit under PDK_ROOT, xschem, Icarus Verilog with ngspice's d_cosim shim, tclsh with tcltest, and the sign-off command `signoff`. `signoff run` judges every row. Only a last line of SIGNOFF PASS is signed off. While rows or parts of the specification are open, the last line reads SIGNOFF OPEN, and signoff/pending says why.

## 3 Use

On a fresh machine, two commands do all the set-up:

```
make convert CX=10p      # one whole-circuit conversion at tt; prints NX, NREF and the ratio
make test                # tcltest cases and the controller's Icarus test
```

`make signoff` runs the whole sign-off, `make shorts` the pin-fault runs and `make crossings` the corner crossings. CI runs .ci/run, which installs its packages, builds the netlists and the controller image, runs the tests and the whole sign-off, and prints signoff/pending.

## 4 Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | the five leaf schematics and their symbols |
| spice/ | discrat_core.spice, the level that joins the leaves with estimated wire loads |
| rtl/ | discrat_ctrl.sv and its d_cosim wrapper |
| benches/ | ngspice decks and the Tcl that drives or reads them |
| tcl/ | measurement procedures |
| tests/ | tcltest files, the controller test, tests/cases/ and tests/faults/ |
| signoff/ | discrat.toml, the locked discrat.limits.toml and pending |
| doc/ | design review, design failures, crossings and attempts at missed limits |

The conversion bench clocks the controller from an XSPICE oscillator rather than an analog source, because an analog 100 MHz source made the bench about four times too slow. Every input of the analog core still comes through kit cells with real edges. This is listed as open in signoff/pending.
