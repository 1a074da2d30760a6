v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
discrat_switch.sch   discharge, select and ground switches
------------------------------------------------------------------} -60 -700 0 0 0.4 0.4 {}
C {iopin.sym} -40 -530 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -40 -500 0 0 {name=p2 lab=VSS}
C {ipin.sym} -40 -470 0 0 {name=p3 lab=DISCH}
C {ipin.sym} -40 -440 0 0 {name=p4 lab=MODE}
C {ipin.sym} -40 -410 0 0 {name=p5 lab=TEST}
C {iopin.sym} -40 -380 0 0 {name=p6 lab=SENSE}
C {iopin.sym} -40 -350 0 0 {name=p7 lab=CX}
C {iopin.sym} -40 -320 0 0 {name=p8 lab=CREF}
C {iopin.sym} -40 -290 0 0 {name=p9 lab=CCHK}
T {select decode} 100 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -480 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -450 0 0 {name=l1 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 120 -510 0 0 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 -480 0 0 {name=l3 sig_type=std_logic lab=MODE}
C {lab_pin.sym} 120 -480 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -400 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l5 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 120 -370 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -400 0 0 {name=l7 sig_type=std_logic lab=MODE}
C {lab_pin.sym} 120 -400 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -480 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -450 0 0 {name=l9 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 320 -510 0 0 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 -480 0 0 {name=l11 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 320 -480 0 0 {name=l12 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l13 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 320 -370 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -400 0 0 {name=l15 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 320 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -480 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -450 0 0 {name=l17 sig_type=std_logic lab=SELR}
C {lab_pin.sym} 520 -510 0 0 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 -480 0 0 {name=l19 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 520 -480 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l21 sig_type=std_logic lab=SELR}
C {lab_pin.sym} 520 -370 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -400 0 0 {name=l23 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 520 -400 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -480 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -450 0 0 {name=l25 sig_type=std_logic lab=DISCHB}
C {lab_pin.sym} 720 -510 0 0 {name=l26 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 -480 0 0 {name=l27 sig_type=std_logic lab=DISCH}
C {lab_pin.sym} 720 -480 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l29 sig_type=std_logic lab=DISCHB}
C {lab_pin.sym} 720 -370 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -400 0 0 {name=l31 sig_type=std_logic lab=DISCH}
C {lab_pin.sym} 720 -400 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {NOR2 for CX, NOR2 for CCHK} 100 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -220 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -190 0 0 {name=l33 sig_type=std_logic lab=NX1}
C {lab_pin.sym} 120 -250 0 0 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 -220 0 0 {name=l35 sig_type=std_logic lab=MODE}
C {lab_pin.sym} 120 -220 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {series pair, 2x width} 140 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -140 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 0 {name=l37 sig_type=std_logic lab=SELX}
C {lab_pin.sym} 120 -170 0 0 {name=l38 sig_type=std_logic lab=NX1}
C {lab_pin.sym} 80 -140 0 0 {name=l39 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 120 -140 0 0 {name=l40 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 0 {name=l41 sig_type=std_logic lab=SELX}
C {lab_pin.sym} 120 -30 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -60 0 0 {name=l43 sig_type=std_logic lab=MODE}
C {lab_pin.sym} 120 -60 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l45 sig_type=std_logic lab=SELX}
C {lab_pin.sym} 320 -30 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -60 0 0 {name=l47 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 320 -60 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -190 0 0 {name=l49 sig_type=std_logic lab=NK1}
C {lab_pin.sym} 520 -250 0 0 {name=l50 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 -220 0 0 {name=l51 sig_type=std_logic lab=MODE}
C {lab_pin.sym} 520 -220 0 0 {name=l52 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -140 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 0 {name=l53 sig_type=std_logic lab=SELK}
C {lab_pin.sym} 520 -170 0 0 {name=l54 sig_type=std_logic lab=NK1}
C {lab_pin.sym} 480 -140 0 0 {name=l55 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 520 -140 0 0 {name=l56 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l57 sig_type=std_logic lab=SELK}
C {lab_pin.sym} 520 -30 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -60 0 0 {name=l59 sig_type=std_logic lab=MODE}
C {lab_pin.sym} 520 -60 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 0 {name=l61 sig_type=std_logic lab=SELK}
C {lab_pin.sym} 720 -30 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -60 0 0 {name=l63 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 720 -60 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -220 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -190 0 0 {name=l65 sig_type=std_logic lab=SELXB}
C {lab_pin.sym} 920 -250 0 0 {name=l66 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 -220 0 0 {name=l67 sig_type=std_logic lab=SELX}
C {lab_pin.sym} 920 -220 0 0 {name=l68 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -140 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=l69 sig_type=std_logic lab=SELXB}
C {lab_pin.sym} 920 -110 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -140 0 0 {name=l71 sig_type=std_logic lab=SELX}
C {lab_pin.sym} 920 -140 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -220 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -190 0 0 {name=l73 sig_type=std_logic lab=SELKB}
C {lab_pin.sym} 1120 -250 0 0 {name=l74 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 -220 0 0 {name=l75 sig_type=std_logic lab=SELK}
C {lab_pin.sym} 1120 -220 0 0 {name=l76 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -140 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 0 {name=l77 sig_type=std_logic lab=SELKB}
C {lab_pin.sym} 1120 -110 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -140 0 0 {name=l79 sig_type=std_logic lab=SELK}
C {lab_pin.sym} 1120 -140 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {discharge gate} 100 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MN11 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l81 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 120 190 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 160 0 0 {name=l83 sig_type=std_logic lab=DISCH}
C {lab_pin.sym} 120 160 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {L = 0.3 um cuts off-state leakage on SENSE} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=MP11 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 230 0 0 {name=l86 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 80 260 0 0 {name=l87 sig_type=std_logic lab=DISCHB}
C {lab_pin.sym} 120 260 0 0 {name=l88 sig_type=std_logic lab=VDDA}
T {select gates, one size for all three} 500 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MN12 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 0 {name=l89 sig_type=std_logic lab=CX}
C {lab_pin.sym} 520 190 0 0 {name=l90 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 480 160 0 0 {name=l91 sig_type=std_logic lab=SELX}
C {lab_pin.sym} 520 160 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {Ron below 3 kOhm at ss, 1.08 V} 540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=MP12 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l93 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 520 230 0 0 {name=l94 sig_type=std_logic lab=CX}
C {lab_pin.sym} 480 260 0 0 {name=l95 sig_type=std_logic lab=SELXB}
C {lab_pin.sym} 520 260 0 0 {name=l96 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MN13 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l97 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 820 190 0 0 {name=l98 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 780 160 0 0 {name=l99 sig_type=std_logic lab=SELR}
C {lab_pin.sym} 820 160 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=MP13 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l101 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 820 230 0 0 {name=l102 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 780 260 0 0 {name=l103 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 820 260 0 0 {name=l104 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=MN14 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l105 sig_type=std_logic lab=CCHK}
C {lab_pin.sym} 1120 190 0 0 {name=l106 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1080 160 0 0 {name=l107 sig_type=std_logic lab=SELK}
C {lab_pin.sym} 1120 160 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=MP14 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l109 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1120 230 0 0 {name=l110 sig_type=std_logic lab=CCHK}
C {lab_pin.sym} 1080 260 0 0 {name=l111 sig_type=std_logic lab=SELKB}
C {lab_pin.sym} 1120 260 0 0 {name=l112 sig_type=std_logic lab=VDDA}
T {ground switches, one size for all three} 100 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=MN15 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 0 {name=l113 sig_type=std_logic lab=CX}
C {lab_pin.sym} 120 510 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 480 0 0 {name=l115 sig_type=std_logic lab=SELXB}
C {lab_pin.sym} 120 480 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {hold an unselected capacitor at VSS} 140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=MN16 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l117 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 520 510 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 480 0 0 {name=l119 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 520 480 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MN17 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l121 sig_type=std_logic lab=CCHK}
C {lab_pin.sym} 820 510 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 480 0 0 {name=l123 sig_type=std_logic lab=SELKB}
C {lab_pin.sym} 820 480 0 0 {name=l124 sig_type=std_logic lab=VSS}
