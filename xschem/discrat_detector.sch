v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
discrat_detector.sch   Current-starved threshold detector and pulse latch
------------------------------------------------------------------} -420 -420 0 0 0.4 0.4 {}
T {Starved inverter} -20 -140 0 0 0.3 0.3 {}
T {Restoring inverter} 560 -140 0 0 0.3 0.3 {}
T {Crossing latch} 860 -140 0 0 0.3 0.3 {}
T {Pulse gate} 1660 -140 0 0 0.3 0.3 {}
T {Output buffer} 2060 -140 0 0 0.3 0.3 {}
T {16 fingers of the 4u/4u
VBP unit, weak inversion} -40 50 0 0 0.2 0.2 {}
T {RS, 15 x 39.84u/0.5u rppd, 0.09 V at tt,
divides VBP and own noise
by (1 + gm RS)^2. Split from
6 x 100u to fit the row, each
segment shortened so the extra
heads (70 Ohm each) keep RS} 160 50 0 0 0.2 0.2 {}
T {input over diode, equal
long units, so the trip stays
under 0.68 V at slow and
above 0.4 V at fast, with
about 280 nA of starve} -40 250 0 0 0.2 0.2 {}
T {diode, lifts the
trip by one VGS} -40 450 0 0 0.2 0.2 {}
T {no added capacitance on starve: the drawn
M1 drain bar alone brings the delay bend
at slow to the row's edge} 160 250 0 0 0.2 0.2 {}
T {small gate,
light starve load} 560 50 0 0 0.2 0.2 {}
T {small gate} 560 250 0 0 0.2 0.2 {}
T {VBN unit, holds
crowbar to IR} 560 450 0 0 0.2 0.2 {}
T {l=0.3u for low leakage} 860 470 0 0 0.2 0.2 {}
T {l=0.3u for low leakage} 1260 470 0 0 0.2 0.2 {}
T {l=0.3u for low leakage} 1660 470 0 0 0.2 0.2 {}
T {l=0.3u for low leakage} 2060 250 0 0 0.2 0.2 {}
T {drives pin load} 2260 250 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=SENSE}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=DISCH}
C {opin.sym} -300 -60 0 0 {name=p7 lab=PULSE}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=4u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=lifted}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=starve}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/rppd.sym} 200 -20 0 0 {name=RS[14:0]
w=0.5e-6
l=39.84e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -50 0 1 {name=l5 sig_type=std_logic lab=VDDA,TAP[13:0]}
C {lab_pin.sym} 200 10 0 1 {name=l6 sig_type=std_logic lab=TAP[13:0],lifted}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3
l=10u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=starve}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=foot}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M23
l=10u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l91 sig_type=std_logic lab=foot}
C {lab_pin.sym} -20 400 0 0 {name=l92 sig_type=std_logic lab=foot}
C {lab_pin.sym} 20 430 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l16 sig_type=std_logic lab=starve}
C {lab_pin.sym} 620 30 0 1 {name=l17 sig_type=std_logic lab=restore}
C {lab_pin.sym} 620 0 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M5
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l19 sig_type=std_logic lab=restore}
C {lab_pin.sym} 580 200 0 0 {name=l20 sig_type=std_logic lab=starve}
C {lab_pin.sym} 620 230 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M6
l=5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 400 0 0 {name=l24 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 430 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M7
l=0.3u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 0 0 0 {name=l28 sig_type=std_logic lab=DISCH}
C {lab_pin.sym} 920 30 0 1 {name=l29 sig_type=std_logic lab=stack_set}
C {lab_pin.sym} 920 0 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M8
l=0.3u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 170 0 1 {name=l31 sig_type=std_logic lab=stack_set}
C {lab_pin.sym} 880 200 0 0 {name=l32 sig_type=std_logic lab=crossed_n}
C {lab_pin.sym} 920 230 0 1 {name=l33 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 920 200 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M9
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 1 {name=l35 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 880 400 0 0 {name=l36 sig_type=std_logic lab=DISCH}
C {lab_pin.sym} 920 430 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=M10
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 370 0 1 {name=l39 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 1080 400 0 0 {name=l40 sig_type=std_logic lab=crossed_n}
C {lab_pin.sym} 1120 430 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 400 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M11
l=0.3u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 0 0 0 {name=l44 sig_type=std_logic lab=restore}
C {lab_pin.sym} 1320 30 0 1 {name=l45 sig_type=std_logic lab=stack_reset}
C {lab_pin.sym} 1320 0 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M12
l=0.3u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 170 0 1 {name=l47 sig_type=std_logic lab=stack_reset}
C {lab_pin.sym} 1280 200 0 0 {name=l48 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 1320 230 0 1 {name=l49 sig_type=std_logic lab=crossed_n}
C {lab_pin.sym} 1320 200 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M13
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 370 0 1 {name=l51 sig_type=std_logic lab=crossed_n}
C {lab_pin.sym} 1280 400 0 0 {name=l52 sig_type=std_logic lab=restore}
C {lab_pin.sym} 1320 430 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M14
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 370 0 1 {name=l55 sig_type=std_logic lab=crossed_n}
C {lab_pin.sym} 1480 400 0 0 {name=l56 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 1520 430 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M15
l=0.3u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -30 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1680 0 0 0 {name=l60 sig_type=std_logic lab=DISCH}
C {lab_pin.sym} 1720 30 0 1 {name=l61 sig_type=std_logic lab=stack_pulse}
C {lab_pin.sym} 1720 0 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=M16
l=0.3u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 170 0 1 {name=l63 sig_type=std_logic lab=stack_pulse}
C {lab_pin.sym} 1680 200 0 0 {name=l64 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 1720 230 0 1 {name=l65 sig_type=std_logic lab=raw}
C {lab_pin.sym} 1720 200 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=M17
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 370 0 1 {name=l67 sig_type=std_logic lab=raw}
C {lab_pin.sym} 1680 400 0 0 {name=l68 sig_type=std_logic lab=DISCH}
C {lab_pin.sym} 1720 430 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 400 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=M18
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 370 0 1 {name=l71 sig_type=std_logic lab=raw}
C {lab_pin.sym} 1880 400 0 0 {name=l72 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 1920 430 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 400 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M19
l=0.3u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2080 0 0 0 {name=l76 sig_type=std_logic lab=raw}
C {lab_pin.sym} 2120 30 0 1 {name=l77 sig_type=std_logic lab=raw_n}
C {lab_pin.sym} 2120 0 0 1 {name=l78 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M20
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 170 0 1 {name=l79 sig_type=std_logic lab=raw_n}
C {lab_pin.sym} 2080 200 0 0 {name=l80 sig_type=std_logic lab=raw}
C {lab_pin.sym} 2120 230 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 200 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M21
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 -30 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2280 0 0 0 {name=l84 sig_type=std_logic lab=raw_n}
C {lab_pin.sym} 2320 30 0 1 {name=l85 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 2320 0 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=M22
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 170 0 1 {name=l87 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 2280 200 0 0 {name=l88 sig_type=std_logic lab=raw_n}
C {lab_pin.sym} 2320 230 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 200 0 1 {name=l90 sig_type=std_logic lab=VSS}
