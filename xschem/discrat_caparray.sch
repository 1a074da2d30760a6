v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
discrat_caparray.sch   CREF and CCHK from thirteen MIM units
------------------------------------------------------------------} -60 -420 0 0 0.4 0.4 {}
T {unit 25.40 x 25.40 um: 971.8 fF at typical with the 40 aF/um perimeter term.
The drawn array adds 28.4 fF per unit on both nets (top-plate fringe, shield
and TopMetal2 cover, strap, bus, trunk), so CREF = 9.00 pF and CCHK = 4.00 pF
on the extracted array. Every unit is its own instance, so each gets its own
mismatch draw. Top plate (PLUS, TopMetal1) faces the switch; bottom plate
(MINUS, Metal5) is VSS.} -60 -300 0 0 0.3 0.3 {}
C {iopin.sym} -40 -160 0 1 {name=p1 lab=CREF}
C {iopin.sym} -40 -130 0 1 {name=p2 lab=CCHK}
C {iopin.sym} -40 -100 0 1 {name=p3 lab=VSS}
T {CREF, nine units} 100 -120 0 0 0.3 0.3 {}
T {CCHK, four units} 1060 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1 model=cap_cmim w=25.40e-6 l=25.40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l1a lab=CREF}
C {lab_pin.sym} 100 30 0 0 {name=l1b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=25.40e-6 l=25.40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l2a lab=CREF}
C {lab_pin.sym} 200 30 0 0 {name=l2b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C3 model=cap_cmim w=25.40e-6 l=25.40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3a lab=CREF}
C {lab_pin.sym} 300 30 0 0 {name=l3b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C4 model=cap_cmim w=25.40e-6 l=25.40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l4a lab=CREF}
C {lab_pin.sym} 400 30 0 0 {name=l4b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C5 model=cap_cmim w=25.40e-6 l=25.40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l5a lab=CREF}
C {lab_pin.sym} 500 30 0 0 {name=l5b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C6 model=cap_cmim w=25.40e-6 l=25.40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l6a lab=CREF}
C {lab_pin.sym} 600 30 0 0 {name=l6b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C7 model=cap_cmim w=25.40e-6 l=25.40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l7a lab=CREF}
C {lab_pin.sym} 700 30 0 0 {name=l7b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C8 model=cap_cmim w=25.40e-6 l=25.40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l8a lab=CREF}
C {lab_pin.sym} 800 30 0 0 {name=l8b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C9 model=cap_cmim w=25.40e-6 l=25.40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l9a lab=CREF}
C {lab_pin.sym} 900 30 0 0 {name=l9b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1060 0 0 0 {name=C10 model=cap_cmim w=25.40e-6 l=25.40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l10a lab=CCHK}
C {lab_pin.sym} 1060 30 0 0 {name=l10b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1160 0 0 0 {name=C11 model=cap_cmim w=25.40e-6 l=25.40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l11a lab=CCHK}
C {lab_pin.sym} 1160 30 0 0 {name=l11b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C12 model=cap_cmim w=25.40e-6 l=25.40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l12a lab=CCHK}
C {lab_pin.sym} 1260 30 0 0 {name=l12b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=C13 model=cap_cmim w=25.40e-6 l=25.40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 0 {name=l13a lab=CCHK}
C {lab_pin.sym} 1360 30 0 0 {name=l13b lab=VSS}
