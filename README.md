# Discrat

Discrat is a ratiometric capacitance-to-time front end on IHP SG13G2 for a harvester-powered pressure node. A constant current of about 125 nA charges a sense node through a 7.82 to 11.79 pF transducer, and a current-starved threshold detector ends the pulse when the node crosses about 0.55 V, two gate-source voltages of its stacked input pair. The same current and detector then convert an on-chip 9 pF reference. A controller counts both pulses with a 100 MHz clock, and the ratio NX/NREF is the measurement, so the current, the threshold and the constant part of the detector delay cancel. The output current comes from a high-swing cascode PMOS mirror with a degenerated output unit, which keeps the current a function of the sense voltage alone up to about 0.2 V below the supply. The trip voltage and the current both follow the reference's VGS over its resistor, so the span holds over the corners, and the charge of each pulse is large enough that a single conversion carries about one LSB of noise.

```
CLK,RST_N,START,TEST --> [discrat_ctrl] --DISCH,MODE,TEST--> [discrat_switch] --CX pin--> transducer
                              ^                                 |  |  |
                              |                              SENSE CREF CCHK
                          PULSE                                 |  [discrat_caparray]
[discrat_iref] --VBP,VBN--> [discrat_mirror] --I--> SENSE --> [discrat_detector] --PULSE--> pin
```

The analog core is drawn in Magic, one script per leaf cell and one for the core, and checked with the kit's DRC deck and netgen. A real-number SystemVerilog model takes its parameters from block runs at each corner, and the controller goes through the kit's stock OpenROAD flow. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Results

The figures below come from one run of .ci/run, started here on a fresh clone of commit fb1fa4e with an empty HOME and CI=true and held to two cores (section 1.6). Later commits change only documents. Two netlists are named in the tables.

| Netlist | Configuration | Contents |
|---|---|---|
| leaves extracted | signoff/discrat.toml | the five drawn leaves extracted by Magic (capacitance only), joined by spice/discrat_core.spice with wire loads typed from the core's extraction |
| core extracted | signoff/discrat_core.toml | the whole drawn core extracted flat by Magic (capacitance only) |

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

### 1.1 Rows 1 to 4 of the specification

The rows that the specification requires on the extracted layout are listed below on each netlist.

| Row | Limit | Netlist | tt | slow | fast |
|---|---|---|---|---|---|
| Ratio nonlinearity, 7.82 to 11.79 pF, of span | at most 0.1 % | leaves extracted | 0.0218 | 0.0188 | 0.0207 |
|  |  | core extracted | 0.0218 | 0.0188 | 0.0216 |
| Transducer pulse span | at least 10.24 us | leaves extracted | 17.20 | 24.69 | 11.33 |
|  |  | core extracted | 17.20 | 24.69 | 11.33 |
| Ratio drift at 10 pF, 1.08 to 1.32 V | at most 0.2 % | leaves extracted | 0.0034 | 0.0025 | 0.0119 |
|  |  | core extracted | 0.0025 | 0.0013 | 0.0111 |
| Two-pulse conversion, START to DONE, 11.79 pF | at most 200 us | leaves extracted | 102.4 | 148.4 | 68.0 |
|  |  | core extracted | 102.4 | 148.4 | 68.0 |
| Whole circuit, NX/NREF against TX/TREF | at most 0.1 % | leaves extracted | 0.0111 | 0.0176 | 0.0095 |
|  |  | core extracted | 0.0104 | 0.0098 | 0.0050 |

### 1.2 Other rows of the specification

The remaining rows with a bench are listed below from signoff/discrat.toml (leaves extracted, and the model where named).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Mean analog current during conversion | at most 3 uA | 0.728 | | |
| Test-mode ratio against mismatch-free, 20 seeds | at most 0.3 % | 0.045 (worst) | | |
| Reference settled after a 10 us ramp | at most 30 us | 19.5 | 21.0 | 14.8 |
| Phase margin of the reference loop | at least 45 deg | 81.8 | 75.9 | 88.3 |
| Whole circuit, NX/NREF against (CX + 0.5 pF) / 9 pF | at most 2 % | 0.68 | | |
| Ratio drift at 10 pF, -20 to 85 C (stretch), leaves extracted, temperature, single pulses; larger in a conversion | at most 0.1 % | 0.116 | 0.070 | 0.183 |
| Code nonlinearity, 64 points, model | at most 1 LSB | | 0.27 | 0.53 |
| Model ratio at 11.79 pF against the transistors | at most 0.1 % | 0.0283 | 0.0091 | 0.0713 |

The mean current and the ratio against (CX + 0.5 pF) / 9 pF are held at tt, and the code nonlinearity at slow and fast, where the specification sets them; the sign-off run prints the other corners (0.673 and 0.862 uA at slow and fast, code nonlinearity 0.40 LSB at tt).

### 1.3 Controller and flow

The controller's rows hold at one corner, because the testbench is a logic simulation and the flow times the routed controller at the kit's own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, each with a 5% derate.

| Row | Limit | Figure |
|---|---|---|
| Controller testbench around the model, 146 checks | no failure | 0 |
| Outputs unknown after reset, Icarus, 26,785 samples | none | 0 |
| Worst setup slack at 100 MHz | at least 0 ns | 6.762 (slow) |
| Worst hold slack | at least 0 ns | 0.128 (fast) |
| Violations after detailed routing | none | 0 |

The routed controller has 426 cells and 8,070 um2 of cell area at 40% utilization.

### 1.4 Rows of the project

The project's own rows, from the same run of signoff/discrat.toml, are listed below.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Reference settled from zero current, steady supply | at most 30 us | 8.9 | 8.0 | 8.5 |
| Reference settled after a 10 ms ramp | at most 30 us | 0.0 | 0.0 | 0.0 |
| Smallest saturation margin in the reference | at least 50 mV | 263 | 68 | 157 |
| Output mirror resistance | at least 1 GOhm | 127.4 | 159.6 | 47.7 |
| Output mirror headroom below VDDA | at most 0.3 V | 0.199 | 0.173 | 0.232 |
| Output mirror saturated above the trip voltage | at least 0.1 V | 0.461 | 0.261 | 0.663 |
| Detector trip voltage (printed) |  | 0.552 | 0.655 | 0.439 |
| Bend of the detector delay, of a 16 us span | at most 0.03 % | 0.0273 | 0.0288 | 0.0141 |
| CREF, extracted array | 8.973 to 9.027 pF | 9.001 |  |  |
| CCHK, extracted array | 3.988 to 4.012 pF | 4.001 |  |  |
| Test-mode offset of the extracted array, CCHK/CREF against 4/9 (printed, %) |  | 0.0013 |  |  |
| V(CX) at the reference release | at most 1 mV | 0.0049 | 0.0009 | 0.0058 |
| V(CCHK) at the reference release | at most 1 mV | 0.0011 | 0.0008 | 0.0003 |
| Capacitance common to both pulses, 11.79 pF | at most 0.3 pF | 0.239 |  |  |
| SENSE settled within 0.1 mV after DISCH | at most 2 us | 0.75 | 0.94 | 0.75 |
| Discharge path resistance | at most 10 kOhm | 3.72 | 4.75 | 3.68 |
| Switch leakage on SENSE (printed, nA) |  | 0.073 | 0.001 | 4.586 |
| First conversion after power-up against a second conversion after an idle controller | at most 0.1 % | 0.0000 | 0.0014 | 0.0000 |
| rppd noise in .noise against an ideal resistor | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |
| Code noise of one conversion, 7.82 pF, estimate | at most 1 LSB | 0.72 | 0.52 | 1.06 |
| Code noise of one conversion, 11.79 pF, estimate | at most 1 LSB | 0.98 | 0.71 | 1.47 |

On the core extracted the conversion bench gives V(CX) at the reference release of 0.138, 0.050 and 0.179 mV, V(CCHK) of 0.0013, 0.0010 and 0.0001 mV, a common capacitance of 0.241 pF at tt and a first conversion within 0.0013% of a second conversion after an idle controller; signoff/discrat_core.toml holds only rows 1 to 4 and the function row.

### 1.5 Noise estimate

The noise bench turns .noise spectra of the mirror current and of the detector at its trip point into the jitter of each pulse and the noise of the code, with the counter's quantisation and the kT/C of each release added. Its figures are estimates, because ngspice has no periodic noise analysis. The figures below come from the same run (leaves extracted). ER is 10 - log2 of the code noise. The energy is that of the conversion bench's 11.79 pF conversion, the mean VDDA current times VDDA times START to DONE, without the controller's VDDD, and the figure of merit divides it by 2^ER at 11.79 pF.

| Figure | tt | slow | fast |
|---|---|---|---|
| Code noise, 7.82 pF (LSB rms) | 0.72 | 0.52 | 1.06 |
| Code noise, 11.79 pF (LSB rms) | 0.98 | 0.71 | 1.47 |
| Charging current part, 11.79 pF (LSB rms) | 0.63 | 0.54 | 0.84 |
| Detector part, 11.79 pF (LSB rms) | 0.68 | 0.41 | 1.08 |
| Quantisation, 11.79 pF (LSB rms) | 0.29 | 0.19 | 0.47 |
| kT/C at the releases, 11.79 pF (LSB rms) | 0.17 | 0.12 | 0.24 |
| Shot-noise floor, F = 1, 11.79 pF (LSB rms) | 0.76 | 0.68 | 0.88 |
| Noise factor F of the charging current, 11.79 pF | 0.69 | 0.62 | 0.90 |
| ER = 10 - log2(code noise), 7.82 pF (bit) | 10.48 | 10.94 | 9.92 |
| ER, 11.79 pF (bit) | 10.02 | 10.49 | 9.45 |
| Energy of one conversion, 11.79 pF (pJ) | 89.4 | 107.8 | 77.3 |
| E / 2^ER at 11.79 pF (fJ per conversion step) | 86.0 | 75.2 | 110.6 |

Before this work a single conversion carried 2.6 and 3.7 LSB at tt and 3.8 and 5.5 LSB at fast. The project's variant runs on the earlier circuits showed that a noiseless VBP and VBN at the detector lowered the code noise at 11.79 pF only from 3.72 to 3.31 LSB, and a noiseless reference to 2.63 LSB (doc/failures.rst 6.5), so the work raised the trip and degenerated the mirror's output unit and the detector's starving PMOS. At fast one conversion still carries more than 1 LSB, and the two code-noise rows stay in signoff/pending with three attempts recorded in doc/attempts/code_noise.rst.

### 1.6 The run

.ci/run ran on a fresh clone of commit fb1fa4e with an empty HOME and CI=true, held to two cores by taskset, and took 22 min 57 s with exit code 0. Its builds, the 218 tcltest cases, the controller test (52 checks), the wire loads and the layout rules (with the kit's antenna deck) passed. signoff/discrat_core.toml ended in SIGNOFF PASS: DRC, LVS and extraction passed, its six spec items held at every corner, and its fault was caught. signoff/discrat.toml ended in SIGNOFF OPEN: 33 of 35 spec items held, and the two code-noise rows miss at fast and stand in signoff/pending; its three faults were caught. The clone had no ../shared/lock beside it, so the lock check of that run compared nothing; `signoff lock` in the working tree reports LOCK PASS, and signoff/discrat.limits.toml equals the locked file.

The two configurations share the two cores, each running two benches at a time. The conversion bench took 178, 185 and 145 s at tt, slow and fast on the leaves extracted and 219, 207 and 128 s on the core extracted, the model bench 155, 173 and 124 s, and the 20 mismatch samples 386 s together. Before the run time was cut (doc/failures.rst section 9) the conversion bench took 491 s at tt alone on one core, and CI took 52 minutes. After the run, `make sweep` and `make datasheet` were run in the same clone on its sign-off folders, and doc/sweep.rst and the datasheet's four curves come from them.

## 2 Layout

The core measures 335.6 by 175.7 um, 58,965 um2 (the sign-off's figure discrat_core.area_um2), against a plan of 60,000 um2. The picture below is made from the GDS by doc/plot_layout.py.

![Discrat core layout](doc/core_layout.png)

The array stands at the right, full height. The other leaves stand in one column between the supply trunks at the left edge and a bias channel beside the array: the reference at the top, furthest from the logic pins, the mirror under it, and the detector and the switch in the bottom row, with the switch against the array so that the CREF strap is straight and the CCHK strap climbs 4.4 um to its pin. VBP and VBN leave the reference at its right edge, cross over the mirror on Metal4 and come down the gap left of the column to the mirror and the detector, with a VSS line between the channel and the array. SENSE runs from the mirror down the same gap and along the top of the bottom row to the switch, and the detector's input rises beside the switch to it. DISCH, MODE, TEST and CX leave at the bottom edge, and PULSE at the left edge. DISCH crosses CX once, on Metal2 under Metal3, and is static through both ramps. A 5/2 um PMOS with its gate on VSS decouples VDDA between the trunks and the detector.

The array carries a grounded TopMetal2 cover in strips over its whole area, so chip straps and the kit's filler over it cannot move CREF or CCHK. An integrator must keep every other metal off the array's area on all layers and leave the kit's fill out of it. The leaves and their matching are listed below.

| Cell | Area (um2) | Layout |
|---|---|---|
| discrat_caparray | 31,507 | 7 by 5 units of 25.40 um, the 5 by 3 common-centroid core (R K R K R / D R R R D / R K R K R) in a ring of dummies, one orientation, equal Metal3 buses a unit for CREF and CCHK, a grounded TopMetal1 grid between the plates and a grounded TopMetal2 cover |
| discrat_iref | 9,622 | R1 as 36 straight rppd segments on the VSS rail, MP1 and MP2 side by side in one n-well, C1 beside M1's drain |
| discrat_mirror | 4,832 | the degeneration string RS as 18 straight rppd segments on the VSS rail, the 16-finger output unit over it, the cascode bias row under VDDA |
| discrat_detector | 1,950 | the 16-finger starving PMOS under VDDA, RS as 15 rppd segments beside the logic, the stacked input pair side by side at the SENSE end |
| discrat_switch | 726 | the select and ground switches in guard rings, the CX entry resistor and the clamps on CX, CREF and CCHK alike, decode below |

signoff/discrat_core.toml runs the kit's main and maximal DRC decks on the core's GDS and finds zero errors, and an LVS match for the whole core. It runs neither the kit's antenna deck nor its density rules. `make rules` runs the antenna deck on the core's GDS on one thread and fails on any violation, and measures LU.b and the wide-metal spacing rules (layout/rules.py); it finds no violation. Density is left to the chip's fill and was not checked on this core. Over the array's own outline the GDS holds 84.0% TopMetal2, 77.8% TopMetal1 and 89.4% Metal5,, and the chip's density check must include the array with its surroundings. In the run's decks of signoff/discrat_core.toml (for example build/signoff/discrat_core/spec/linearity/tt/run.sp) the bench's `.include` of spice/discrat_core.spice is dropped, and the discrat_core that is simulated is the one in cells.spice marked "extracted by Magic".

The wire loads in spice/discrat_core.spice and benches/noise.sp were typed from `make wireloads`, run in the working tree on the redrawn core after commit fbb9df9: the capacitance on each net between blocks in the extraction of the core, less what the leaves' own extractions put on their ports. `make test` runs the same comparison and fails when a typed load is off a new extraction by more than 10% or 2 fF. The typed loads are SENSE 13.3, VBP 29.2, VBN 28.9, DISCH 3.6, CX 2.4 and PULSE 2.2 fF.

Four planted faults are entered in the configurations, and the faults groups of the run in section 1.6 caught each of them with the figures below. The start-up and detector faults were rewritten for the redrawn leaves, and the array fault's patch was moved to the new script.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/iref_startup.patch | the start-up's sense pull-down wired to VBP, schematic and layout script alike, rewritten for the redrawn reference | row startup_held at slow: 54.9 us (leaves extracted), the reference starting from leakage alone |
| tests/faults/array_dummy_unit.patch | one CREF unit entered as a dummy in the array's plan | LVS of the core: the CREF capacitor at 5,161 um2 of cap_cmim in the layout against 5,806 um2 in the schematic |
| tests/faults/detector_diode_shorted.patch | the detector's input device drawn with its source on VSS, the diode under it shorted, schematic and layout script alike | row span: 5.04 us at fast, and under 10.24 us at two of the three corners (leaves extracted), the trip falling to one gate-source voltage |
| tests/faults/ctrl_raw_pulse.patch | the count ended on the raw PULSE in place of the synchronised one | row logic_bench: 24 failures |

## 3 Tools

The project needs the chip tools of this machine: ngspice with the IHP SG13G2 kit under PDK_ROOT, xschem, Magic, netgen, KLayout's Python module (in PYTHON_EXE), Icarus Verilog with ngspice's d_cosim shim, the OpenROAD flow scripts under FLOW_HOME with Yosys and OpenROAD, tclsh with tcltest, and the sign-off command `signoff`. `make datasheet` installs matplotlib 3.9.2 from PyPI into build/venv for the datasheet's plots. `signoff run` judges every row. Only a last line of SIGNOFF PASS is signed off. While rows or parts of the specification are open, the last line reads SIGNOFF OPEN, and signoff/pending says why.

## 4 Use

On a fresh machine, two commands do all the set-up:

```
make convert CX=10p      # one whole-circuit conversion at tt; prints NX, NREF and the ratio
make test                # tcltest cases, the controller's Icarus test, wire loads and layout rules
```

`make sweep` converts every code of the span on the model from the parameters of the last sign-off run and writes doc/sweep.rst, and `make datasheet` draws the datasheet's curves from the same run. `make layout` draws the leaves and the core into build/mag and build/gds, `make extract` extracts them, `make wireloads` and `make rules` run the two layout checks, `make signoff` runs the sign-off of the models configuration, `make shorts` the pin-fault runs and `make crossings` the corner crossings. CI runs .ci/run, which installs its packages, builds the netlists, the layout and the controller image, runs the tests and the whole sign-off of both configurations, and prints signoff/pending.

## 5 Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | the five leaf schematics and their symbols |
| layout/ | one Magic script for each leaf and for the core, the EXTBlock step, the rule measurement and the wire-load comparison |
| spice/ | discrat_core.spice, the level that joins the leaves with their wire loads |
| rtl/ | discrat_ctrl.sv and its d_cosim wrapper |
| model/ | the real-number model of the core, its 64-point runner and the code sweep |
| flow/ | the OpenROAD flow script of discrat_ctrl, its configuration and constraints |
| benches/ | ngspice decks and the Tcl that drives or reads them |
| tcl/ | measurement procedures |
| tests/ | tcltest files, the controller test, tests/cases/ and tests/faults/ |
| signoff/ | discrat.toml (models, leaves extracted), discrat_core.toml (analog, core extracted), the locked discrat.limits.toml and pending |
| doc/ | datasheet with its curves and their script, design review, design failures, crossings, code sweep, attempts at missed limits, and the layout picture with its script |

The conversion bench clocks the controller from an XSPICE oscillator rather than an analog source, because an analog 100 MHz source through a kit buffer cost about 28 s of CPU for each microsecond simulated (doc/attempts/clock_source.rst). Every input of the analog core still comes through kit cells with real edges. This is listed as open in signoff/pending.
