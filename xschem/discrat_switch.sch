v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
discrat_switch.sch   discharge, select, ground switches and CX entry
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
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MN11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l201 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 80 160 0 0 {name=l202 sig_type=std_logic lab=DISCH}
C {lab_pin.sym} 120 190 0 0 {name=l203 sig_type=std_logic lab=STACK_DISCH}
C {lab_pin.sym} 120 160 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 160 0 0 {name=MN18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 130 0 0 {name=l205 sig_type=std_logic lab=STACK_DISCH}
C {lab_pin.sym} 230 160 0 0 {name=l206 sig_type=std_logic lab=DISCH}
C {lab_pin.sym} 270 190 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 160 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {0.4/0.13 um pairs in series: the kit's shortest channel
leaks least, and the stack cuts its leakage by 4 again} 100 215 0 0 0.2 0.2 {}
T {1/0.13 um PMOS carry the
discharge above about 0.5 V} 140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 300 0 0 {name=l210 sig_type=std_logic lab=DISCHB}
C {lab_pin.sym} 120 270 0 0 {name=l211 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 120 300 0 0 {name=l212 sig_type=std_logic lab=VDDA}
T {select gates, one size for all three} 500 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MN12 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 0 {name=l213 sig_type=std_logic lab=CX_INNER}
C {lab_pin.sym} 480 160 0 0 {name=l214 sig_type=std_logic lab=SELX}
C {lab_pin.sym} 520 190 0 0 {name=l215 sig_type=std_logic lab=STACK_CX}
C {lab_pin.sym} 520 160 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 160 0 0 {name=MN19 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 130 0 0 {name=l217 sig_type=std_logic lab=STACK_CX}
C {lab_pin.sym} 630 160 0 0 {name=l218 sig_type=std_logic lab=SELX}
C {lab_pin.sym} 670 190 0 0 {name=l219 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 670 160 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 0 {name=l221 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 480 300 0 0 {name=l222 sig_type=std_logic lab=SELXB}
C {lab_pin.sym} 520 270 0 0 {name=l223 sig_type=std_logic lab=CX_INNER}
C {lab_pin.sym} 520 300 0 0 {name=l224 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MN13 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l225 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 780 160 0 0 {name=l226 sig_type=std_logic lab=SELR}
C {lab_pin.sym} 820 190 0 0 {name=l227 sig_type=std_logic lab=STACK_CREF}
C {lab_pin.sym} 820 160 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 160 0 0 {name=MN20 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 130 0 0 {name=l229 sig_type=std_logic lab=STACK_CREF}
C {lab_pin.sym} 930 160 0 0 {name=l230 sig_type=std_logic lab=SELR}
C {lab_pin.sym} 970 190 0 0 {name=l231 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 970 160 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l233 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 780 300 0 0 {name=l234 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 820 270 0 0 {name=l235 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 820 300 0 0 {name=l236 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=MN14 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l237 sig_type=std_logic lab=CCHK}
C {lab_pin.sym} 1080 160 0 0 {name=l238 sig_type=std_logic lab=SELK}
C {lab_pin.sym} 1120 190 0 0 {name=l239 sig_type=std_logic lab=STACK_CCHK}
C {lab_pin.sym} 1120 160 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 160 0 0 {name=MN21 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 130 0 0 {name=l241 sig_type=std_logic lab=STACK_CCHK}
C {lab_pin.sym} 1230 160 0 0 {name=l242 sig_type=std_logic lab=SELK}
C {lab_pin.sym} 1270 190 0 0 {name=l243 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1270 160 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 0 {name=l245 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1080 300 0 0 {name=l246 sig_type=std_logic lab=SELKB}
C {lab_pin.sym} 1120 270 0 0 {name=l247 sig_type=std_logic lab=CCHK}
C {lab_pin.sym} 1120 300 0 0 {name=l248 sig_type=std_logic lab=VDDA}
T {1/0.3 um pairs, stacked against leakage. 0.13 um pairs barely conduct near
the trip at slow, and their mismatch moved the test-mode ratio by up to 2%
(mismatch bench, slow, extracted).} 500 215 0 0 0.2 0.2 {}
T {ground switches, one size for all three} 100 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=MN15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=l249 sig_type=std_logic lab=CX_INNER}
C {lab_pin.sym} 80 500 0 0 {name=l250 sig_type=std_logic lab=SELXB}
C {lab_pin.sym} 120 530 0 0 {name=l251 sig_type=std_logic lab=GROUND_CX}
C {lab_pin.sym} 120 500 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=MN22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l253 sig_type=std_logic lab=GROUND_CX}
C {lab_pin.sym} 230 500 0 0 {name=l254 sig_type=std_logic lab=SELXB}
C {lab_pin.sym} 270 530 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 500 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MN16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l257 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 480 500 0 0 {name=l258 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 520 530 0 0 {name=l259 sig_type=std_logic lab=GROUND_CREF}
C {lab_pin.sym} 520 500 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 500 0 0 {name=MN23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 470 0 0 {name=l261 sig_type=std_logic lab=GROUND_CREF}
C {lab_pin.sym} 630 500 0 0 {name=l262 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 670 530 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 500 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MN17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l265 sig_type=std_logic lab=CCHK}
C {lab_pin.sym} 780 500 0 0 {name=l266 sig_type=std_logic lab=SELKB}
C {lab_pin.sym} 820 530 0 0 {name=l267 sig_type=std_logic lab=GROUND_CCHK}
C {lab_pin.sym} 820 500 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 500 0 0 {name=MN24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 470 0 0 {name=l269 sig_type=std_logic lab=GROUND_CCHK}
C {lab_pin.sym} 930 500 0 0 {name=l270 sig_type=std_logic lab=SELKB}
C {lab_pin.sym} 970 530 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 500 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {0.3/0.13 um pairs hold an unselected capacitor at VSS. The selected
capacitor's pair leaks from SENSE, so it is stacked too.} 100 555 0 0 0.2 0.2 {}
T {CX entry} 100 640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 740 0 0 {name=R1
w=2e-6
l=2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 710 0 0 {name=l273 sig_type=std_logic lab=CX}
C {lab_pin.sym} 100 770 0 0 {name=l274 sig_type=std_logic lab=CX_INNER}
T {rppd of about 300 Ohm limits
the current into the inner clamps} 130 780 0 0 0.2 0.2 {}
T {Each capacitor node carries the same clamps, a grounded-gate NMOS pair
to VSS and a gate-tied 0.78/0.5 um PMOS to VDDA, so each pulse sees the same
clamp load. The PMOS drain junction is the diode to VDDA, and its 0.5 um
length keeps the leakage near 0.3 nA at fast and 85 C. The kit's dantenna
and dpantenna are not used because their ngspice models stopped transient
runs with "timestep too small".} 400 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 740 0 0 {name=MN25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 710 0 0 {name=l275 sig_type=std_logic lab=CX_INNER}
C {lab_pin.sym} 380 740 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 770 0 0 {name=l277 sig_type=std_logic lab=CLAMP_CX}
C {lab_pin.sym} 420 740 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 740 0 0 {name=MN26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 710 0 0 {name=l279 sig_type=std_logic lab=CLAMP_CX}
C {lab_pin.sym} 530 740 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 770 0 0 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 740 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 860 0 0 {name=MP15 l=0.5u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 890 0 0 {name=l305 sig_type=std_logic lab=CX_INNER}
C {lab_pin.sym} 380 860 0 0 {name=l306 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 830 0 0 {name=l307 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 860 0 0 {name=l308 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 740 0 0 {name=MN27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 710 0 0 {name=l285 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 680 740 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 770 0 0 {name=l287 sig_type=std_logic lab=CLAMP_CREF}
C {lab_pin.sym} 720 740 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 740 0 0 {name=MN28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 710 0 0 {name=l289 sig_type=std_logic lab=CLAMP_CREF}
C {lab_pin.sym} 830 740 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 770 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 740 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 860 0 0 {name=MP16 l=0.5u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 890 0 0 {name=l309 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 680 860 0 0 {name=l310 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 830 0 0 {name=l311 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 860 0 0 {name=l312 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 740 0 0 {name=MN29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 710 0 0 {name=l295 sig_type=std_logic lab=CCHK}
C {lab_pin.sym} 980 740 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 770 0 0 {name=l297 sig_type=std_logic lab=CLAMP_CCHK}
C {lab_pin.sym} 1020 740 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 740 0 0 {name=MN30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 710 0 0 {name=l299 sig_type=std_logic lab=CLAMP_CCHK}
C {lab_pin.sym} 1130 740 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1170 770 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1170 740 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 860 0 0 {name=MP17 l=0.5u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 890 0 0 {name=l313 sig_type=std_logic lab=CCHK}
C {lab_pin.sym} 980 860 0 0 {name=l314 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 830 0 0 {name=l315 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 860 0 0 {name=l316 sig_type=std_logic lab=VDDA}
