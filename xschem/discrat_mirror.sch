v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
discrat_mirror.sch   High-swing cascode PMOS output mirror
------------------------------------------------------------} -260 -440 0 0 0.3 0.3 {}
T {ports} -260 -340 0 0 0.25 0.25 {}
T {cascode bias} -140 -290 0 0 0.25 0.25 {}
T {output mirror} 260 -290 0 0 0.25 0.25 {}
T {long and narrow diode,
puts M1 about 0.1 V above VDSsat} 110 -230 0 0 0.18 0.18 {}
T {16 fingers of 5 um, wide enough to
carry about 0.55 IR under degeneration} 450 -230 0 0 0.18 0.18 {}
T {short, small drain on OUT} 450 -110 0 0 0.18 0.18 {}
T {twice the VBN unit length, about 0.3 IR} 110 -90 0 0 0.18 0.18 {}
T {about 0.95 MOhm, near 0.12 V. Cuts the
noise of M1 and of VBP by (1 + gm RS)^2,
and tracks R1 of the reference} 450 -420 0 0 0.18 0.18 {}
T {degeneration} 260 -460 0 0 0.25 0.25 {}
C {iopin.sym} -240 -310 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -240 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -230 -250 0 0 {name=p3 lab=VBP}
C {ipin.sym} -230 -220 0 0 {name=p4 lab=VBN}
C {opin.sym} -250 -190 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3
l=20u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M4
l=40u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=M1
l=4u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=M2
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -200 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 -170 0 1 {name=l4 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 -90 0 1 {name=l5 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} -20 -60 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -60 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -230 0 1 {name=l9 sig_type=std_logic lab=SOURCE}
C {lab_pin.sym} 340 -200 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/rppd.sym} 320 -370 0 0 {name=RS[17:0]
w=0.5e-6
l=100e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 320 -400 0 1 {name=l17 sig_type=std_logic lab=VDDA,TAP[16:0]}
C {lab_pin.sym} 320 -340 0 1 {name=l18 sig_type=std_logic lab=TAP[16:0],SOURCE}
C {lab_pin.sym} 300 -200 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 340 -170 0 1 {name=l12 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 340 -110 0 1 {name=l13 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 340 -80 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 300 -80 0 0 {name=l15 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 340 -50 0 1 {name=l16 sig_type=std_logic lab=OUT}
