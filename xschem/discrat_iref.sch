v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
discrat_iref.sch   Self-biased VGS current reference with start-up
------------------------------------------------------------} -300 -560 0 0 0.3 0.3 {}
T {ports} -300 -460 0 0 0.25 0.25 {}
T {PMOS mirror} -40 -420 0 0 0.25 0.25 {}
T {follower and resistor} -120 -240 0 0 0.25 0.25 {}
T {M1 and compensation} 260 -240 0 0 0.25 0.25 {}
T {start-up} 780 -420 0 0 0.25 0.25 {}
T {VBP unit, long L for matching} -10 -380 0 0 0.18 0.18 {}
T {VBP unit, diode on the follower branch} 330 -380 0 0 0.18 0.18 {}
T {wide follower, VGS2 below VGS1} -200 -200 0 0 0.18 0.18 {}
T {about 1.9 MOhm, 36 segments of 100 um} -220 20 0 0 0.18 0.18 {}
T {VBN unit, long L raises VGS1 and the trip} 330 -20 0 0 0.18 0.18 {}
T {loop test point, opened in the refloop testbench} 470 -240 0 0 0.18 0.18 {}
T {about 0.5 pF, sets the dominant pole} 580 -120 0 0 0.18 0.18 {}
T {two long devices in series keep the\nrunning current of the sense pull-up\nbelow 30 nA at fast} 850 -380 0 0 0.18 0.18 {}
T {VBN unit, pulls SENSE low once IR flows} 840 -20 0 0 0.18 0.18 {}
T {source on VBN, so VGS goes negative\nwhen the loop runs} 1100 -250 0 0 0.18 0.18 {}
C {iopin.sym} -280 -430 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -280 -400 0 0 {name=p2 lab=VSS}
C {opin.sym} -290 -370 0 0 {name=p3 lab=VBP}
C {opin.sym} -290 -340 0 0 {name=p4 lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MP2
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -320 0 0 {name=MP1
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=M1
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -320 0 0 {name=M3
l=80u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M4
l=80u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=M5
l=5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -200 0 0 {name=M6
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 -40 0 0 {name=R1[35:0]
w=0.5e-6
l=100e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rsil.sym} 460 -160 0 0 {name=R2
w=0.5e-6
l=0.5e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 560 -160 0 0 {name=C1
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -290 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -320 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -320 0 0 {name=l4 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -350 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 -290 0 1 {name=l6 sig_type=std_logic lab=DRAIN1}
C {lab_pin.sym} 320 -320 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 -320 0 0 {name=l8 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -190 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -130 0 1 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -160 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -160 0 0 {name=l12 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 320 -90 0 1 {name=l13 sig_type=std_logic lab=DRAIN1}
C {lab_pin.sym} 320 -30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -60 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -60 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 -350 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 -290 0 1 {name=l18 sig_type=std_logic lab=PULL}
C {lab_pin.sym} 820 -320 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 780 -320 0 0 {name=l20 sig_type=std_logic lab=DRAIN1}
C {lab_pin.sym} 820 -230 0 1 {name=l21 sig_type=std_logic lab=PULL}
C {lab_pin.sym} 820 -170 0 1 {name=l22 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 820 -200 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 780 -200 0 0 {name=l24 sig_type=std_logic lab=DRAIN1}
C {lab_pin.sym} 820 -90 0 1 {name=l25 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 820 -30 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -60 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -60 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1070 -230 0 1 {name=l29 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1070 -170 0 1 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1070 -200 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1030 -200 0 0 {name=l32 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 0 -70 0 1 {name=l33 sig_type=std_logic lab=VBN,TAP[34:0]}
C {lab_pin.sym} 0 -10 0 1 {name=l34 sig_type=std_logic lab=TAP[34:0],VSS}
C {lab_pin.sym} 460 -190 0 1 {name=l35 sig_type=std_logic lab=DRAIN1}
C {lab_pin.sym} 460 -130 0 1 {name=l36 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 560 -190 0 1 {name=l37 sig_type=std_logic lab=DRAIN1}
C {lab_pin.sym} 560 -130 0 1 {name=l38 sig_type=std_logic lab=VSS}
