v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tag_core} -400 -200 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=SH}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VTH}
C {iopin.sym} -400 80 0 0 {name=p3 lab=HOLD_PK}
C {iopin.sym} -400 120 0 0 {name=p4 lab=AZ_BOT}
C {ipin.sym} -400 160 0 0 {name=p5 lab=AZ_TRK}
C {ipin.sym} -400 200 0 0 {name=p6 lab=AZ_TRKB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=PK_TRK}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PK_TRKB}
C {ipin.sym} -400 320 0 0 {name=p9 lab=TH_SEL}
C {ipin.sym} -400 360 0 0 {name=p10 lab=BOT_GND}
C {ipin.sym} -400 400 0 0 {name=p11 lab=STB}
C {ipin.sym} -400 440 0 0 {name=p12 lab=STBB}
C {opin.sym} -400 480 0 0 {name=p13 lab=DEC_H}
C {iopin.sym} -400 520 0 0 {name=p14 lab=IBIAS}
C {iopin.sym} -400 560 0 0 {name=p15 lab=AVDD}
C {iopin.sym} -400 600 0 0 {name=p16 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=SH}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=AZ_TRK}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=AZ_TOP}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=AVSS}
T {Ron a few kOhm, small charge} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 2 0 {name=l5 lab=SH}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=AZ_TRKB}
C {lab_pin.sym} 340 -30 2 0 {name=l7 lab=AZ_TOP}
C {lab_pin.sym} 340 0 2 0 {name=l8 lab=AVDD}
T {passes SH up to 2.1 V} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 2 0 {name=l9 lab=AZ_TOP}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=AZ_TRKB}
C {lab_pin.sym} 660 30 2 0 {name=l11 lab=AZ_TOP}
C {lab_pin.sym} 660 0 2 0 {name=l12 lab=AVSS}
T {half size, cancels the M1 charge} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 2 0 {name=l13 lab=AZ_TOP}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=AZ_TRK}
C {lab_pin.sym} 980 -30 2 0 {name=l15 lab=AZ_TOP}
C {lab_pin.sym} 980 0 2 0 {name=l16 lab=AVDD}
T {half size, cancels the M2 charge} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 lab=AZ_TOP}
C {lab_pin.sym} 1280 30 0 0 {name=l18 lab=AZ_BOT}
T {2 pF, droop and kT/C} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 2 0 {name=l19 lab=VTH}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=TH_SEL}
C {lab_pin.sym} 1620 30 2 0 {name=l21 lab=AZ_BOT}
C {lab_pin.sym} 1620 0 2 0 {name=l22 lab=AVSS}
T {VTH is 1 V at most} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 2 0 {name=l23 lab=AZ_BOT}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=BOT_GND}
C {lab_pin.sym} 20 290 2 0 {name=l25 lab=AVSS}
C {lab_pin.sym} 20 260 2 0 {name=l26 lab=AVSS}
T {bottom plate to ground, open in QTH mode} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 260 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 2 0 {name=l27 lab=SH}
C {lab_pin.sym} 300 260 0 0 {name=l28 lab=PK_TRK}
C {lab_pin.sym} 340 290 2 0 {name=l29 lab=HOLD_PK}
C {lab_pin.sym} 340 260 2 0 {name=l30 lab=AVSS}
T {same as M1} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 2 0 {name=l31 lab=SH}
C {lab_pin.sym} 620 260 0 0 {name=l32 lab=PK_TRKB}
C {lab_pin.sym} 660 230 2 0 {name=l33 lab=HOLD_PK}
C {lab_pin.sym} 660 260 2 0 {name=l34 lab=AVDD}
T {same as M2} 580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 2 0 {name=l35 lab=HOLD_PK}
C {lab_pin.sym} 940 260 0 0 {name=l36 lab=PK_TRKB}
C {lab_pin.sym} 980 290 2 0 {name=l37 lab=HOLD_PK}
C {lab_pin.sym} 980 260 2 0 {name=l38 lab=AVSS}
T {same as M3} 900 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 260 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 290 2 0 {name=l39 lab=HOLD_PK}
C {lab_pin.sym} 1260 260 0 0 {name=l40 lab=PK_TRK}
C {lab_pin.sym} 1300 230 2 0 {name=l41 lab=HOLD_PK}
C {lab_pin.sym} 1300 260 2 0 {name=l42 lab=AVDD}
T {same as M4} 1220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l43 lab=HOLD_PK}
C {lab_pin.sym} 1600 290 0 0 {name=l44 lab=AVSS}
T {same as C1} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M11 l=0.5u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 2 0 {name=l45 lab=AVDD}
C {lab_pin.sym} -20 520 0 0 {name=l46 lab=AZ_TOP}
C {lab_pin.sym} 20 550 2 0 {name=l47 lab=AVDD}
C {lab_pin.sym} 20 520 2 0 {name=l48 lab=AVSS}
T {matches the off probe buffer input on HOLD_PK} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=M12 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 2 0 {name=l49 lab=IBIAS}
C {lab_pin.sym} 300 520 0 0 {name=l50 lab=IBIAS}
C {lab_pin.sym} 340 550 2 0 {name=l51 lab=AVSS}
C {lab_pin.sym} 340 520 2 0 {name=l52 lab=AVSS}
T {10 uA reference diode} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=M13 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 2 0 {name=l53 lab=PB}
C {lab_pin.sym} 620 520 0 0 {name=l54 lab=IBIAS}
C {lab_pin.sym} 660 550 2 0 {name=l55 lab=AVSS}
C {lab_pin.sym} 660 520 2 0 {name=l56 lab=AVSS}
T {10 uA to the PMOS side} 580 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 520 0 0 {name=M14 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 2 0 {name=l57 lab=PB}
C {lab_pin.sym} 940 520 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 980 490 2 0 {name=l59 lab=AVDD}
C {lab_pin.sym} 980 520 2 0 {name=l60 lab=AVDD}
T {PMOS reference diode} 900 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 520 0 0 {name=M15 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 2 0 {name=l61 lab=TAIL}
C {lab_pin.sym} 1260 520 0 0 {name=l62 lab=IBIAS}
C {lab_pin.sym} 1300 550 2 0 {name=l63 lab=AVSS}
C {lab_pin.sym} 1300 520 2 0 {name=l64 lab=AVSS}
T {20 uA preamplifier tail} 1220 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=M16 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 2 0 {name=l65 lab=PAN}
C {lab_pin.sym} 1580 520 0 0 {name=l66 lab=FP}
C {lab_pin.sym} 1620 550 2 0 {name=l67 lab=TAIL}
C {lab_pin.sym} 1620 520 2 0 {name=l68 lab=AVSS}
T {80 um2 for offset, near weak inversion for gain} 1540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M17 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 2 0 {name=l69 lab=PAP}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=FA}
C {lab_pin.sym} 20 810 2 0 {name=l71 lab=TAIL}
C {lab_pin.sym} 20 780 2 0 {name=l72 lab=AVSS}
T {same as M16} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 780 0 0 {name=R1 w=1u l=25.19u model=rppd body=AVSS spiceprefix=X b=15 m=1}
C {lab_pin.sym} 320 750 0 0 {name=l73 lab=AVDD}
C {lab_pin.sym} 320 810 0 0 {name=l74 lab=PAN}
T {110 kOhm in 16 bent segments, 1.1 V drop sets the latch input's gate drive} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 780 0 0 {name=R2 w=1u l=25.19u model=rppd body=AVSS spiceprefix=X b=15 m=1}
C {lab_pin.sym} 640 750 0 0 {name=l75 lab=AVDD}
C {lab_pin.sym} 640 810 0 0 {name=l76 lab=PAP}
T {same as R1} 580 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 780 0 0 {name=M18 l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 810 2 0 {name=l77 lab=TS}
C {lab_pin.sym} 940 780 0 0 {name=l78 lab=STBB}
C {lab_pin.sym} 980 750 2 0 {name=l79 lab=AVDD}
C {lab_pin.sym} 980 780 2 0 {name=l80 lab=AVDD}
T {strobe switch, wide to keep TS near AVDD} 900 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 780 0 0 {name=M19 l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 810 2 0 {name=l81 lab=X1}
C {lab_pin.sym} 1260 780 0 0 {name=l82 lab=PAP}
C {lab_pin.sym} 1300 750 2 0 {name=l83 lab=TS}
C {lab_pin.sym} 1300 780 2 0 {name=l84 lab=AVDD}
T {strong enough to outrun the strobe kickback} 1220 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 780 0 0 {name=M20 l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 2 0 {name=l85 lab=X2}
C {lab_pin.sym} 1580 780 0 0 {name=l86 lab=PAN}
C {lab_pin.sym} 1620 750 2 0 {name=l87 lab=TS}
C {lab_pin.sym} 1620 780 2 0 {name=l88 lab=AVDD}
T {same as M19} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=M21 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 2 0 {name=l89 lab=LN}
C {lab_pin.sym} -20 1040 0 0 {name=l90 lab=LP}
C {lab_pin.sym} 20 1010 2 0 {name=l91 lab=X1}
C {lab_pin.sym} 20 1040 2 0 {name=l92 lab=AVDD}
T {regeneration} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1040 0 0 {name=M22 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1070 2 0 {name=l93 lab=LP}
C {lab_pin.sym} 300 1040 0 0 {name=l94 lab=LN}
C {lab_pin.sym} 340 1010 2 0 {name=l95 lab=X2}
C {lab_pin.sym} 340 1040 2 0 {name=l96 lab=AVDD}
T {regeneration} 260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1040 0 0 {name=M23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 2 0 {name=l97 lab=LN}
C {lab_pin.sym} 620 1040 0 0 {name=l98 lab=LP}
C {lab_pin.sym} 660 1070 2 0 {name=l99 lab=AVSS}
C {lab_pin.sym} 660 1040 2 0 {name=l100 lab=AVSS}
T {regeneration} 580 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1040 0 0 {name=M24 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 2 0 {name=l101 lab=LP}
C {lab_pin.sym} 940 1040 0 0 {name=l102 lab=LN}
C {lab_pin.sym} 980 1070 2 0 {name=l103 lab=AVSS}
C {lab_pin.sym} 980 1040 2 0 {name=l104 lab=AVSS}
T {regeneration} 900 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1040 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 2 0 {name=l105 lab=LN}
C {lab_pin.sym} 1260 1040 0 0 {name=l106 lab=STBB}
C {lab_pin.sym} 1300 1070 2 0 {name=l107 lab=AVSS}
C {lab_pin.sym} 1300 1040 2 0 {name=l108 lab=AVSS}
T {reset while the strobe is off} 1220 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1040 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 2 0 {name=l109 lab=LP}
C {lab_pin.sym} 1580 1040 0 0 {name=l110 lab=STBB}
C {lab_pin.sym} 1620 1070 2 0 {name=l111 lab=AVSS}
C {lab_pin.sym} 1620 1040 2 0 {name=l112 lab=AVSS}
T {reset while the strobe is off} 1540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 2 0 {name=l113 lab=X1}
C {lab_pin.sym} -20 1300 0 0 {name=l114 lab=STBB}
C {lab_pin.sym} 20 1330 2 0 {name=l115 lab=AVSS}
C {lab_pin.sym} 20 1300 2 0 {name=l116 lab=AVSS}
T {reset while the strobe is off} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1300 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 2 0 {name=l117 lab=X2}
C {lab_pin.sym} 300 1300 0 0 {name=l118 lab=STBB}
C {lab_pin.sym} 340 1330 2 0 {name=l119 lab=AVSS}
C {lab_pin.sym} 340 1300 2 0 {name=l120 lab=AVSS}
T {reset while the strobe is off} 260 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1300 0 0 {name=M29 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1330 2 0 {name=l121 lab=SETB}
C {lab_pin.sym} 620 1300 0 0 {name=l122 lab=LP}
C {lab_pin.sym} 660 1270 2 0 {name=l123 lab=AVDD}
C {lab_pin.sym} 660 1300 2 0 {name=l124 lab=AVDD}
T {equal loads on LN and LP in either state} 580 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1300 0 0 {name=M30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 2 0 {name=l125 lab=SETB}
C {lab_pin.sym} 940 1300 0 0 {name=l126 lab=LP}
C {lab_pin.sym} 980 1330 2 0 {name=l127 lab=AVSS}
C {lab_pin.sym} 980 1300 2 0 {name=l128 lab=AVSS}
T {equal loads on LN and LP in either state} 900 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1300 0 0 {name=M31 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1330 2 0 {name=l129 lab=RSTB}
C {lab_pin.sym} 1260 1300 0 0 {name=l130 lab=LN}
C {lab_pin.sym} 1300 1270 2 0 {name=l131 lab=AVDD}
C {lab_pin.sym} 1300 1300 2 0 {name=l132 lab=AVDD}
T {equal loads on LN and LP in either state} 1220 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 2 0 {name=l133 lab=RSTB}
C {lab_pin.sym} 1580 1300 0 0 {name=l134 lab=LN}
C {lab_pin.sym} 1620 1330 2 0 {name=l135 lab=AVSS}
C {lab_pin.sym} 1620 1300 2 0 {name=l136 lab=AVSS}
T {equal loads on LN and LP in either state} 1540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=M33 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 2 0 {name=l137 lab=Q}
C {lab_pin.sym} -20 1560 0 0 {name=l138 lab=SETB}
C {lab_pin.sym} 20 1530 2 0 {name=l139 lab=AVDD}
C {lab_pin.sym} 20 1560 2 0 {name=l140 lab=AVDD}
T {NAND latch} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1560 0 0 {name=M34 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1590 2 0 {name=l141 lab=Q}
C {lab_pin.sym} 300 1560 0 0 {name=l142 lab=QB}
C {lab_pin.sym} 340 1530 2 0 {name=l143 lab=AVDD}
C {lab_pin.sym} 340 1560 2 0 {name=l144 lab=AVDD}
T {NAND latch} 260 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1560 0 0 {name=M35 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1530 2 0 {name=l145 lab=Q}
C {lab_pin.sym} 620 1560 0 0 {name=l146 lab=SETB}
C {lab_pin.sym} 660 1590 2 0 {name=l147 lab=NQ}
C {lab_pin.sym} 660 1560 2 0 {name=l148 lab=AVSS}
T {series pair, twice the width} 580 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1560 0 0 {name=M36 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 2 0 {name=l149 lab=NQ}
C {lab_pin.sym} 940 1560 0 0 {name=l150 lab=QB}
C {lab_pin.sym} 980 1590 2 0 {name=l151 lab=AVSS}
C {lab_pin.sym} 980 1560 2 0 {name=l152 lab=AVSS}
T {series pair, twice the width} 900 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1560 0 0 {name=M37 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1590 2 0 {name=l153 lab=QB}
C {lab_pin.sym} 1260 1560 0 0 {name=l154 lab=RSTB}
C {lab_pin.sym} 1300 1530 2 0 {name=l155 lab=AVDD}
C {lab_pin.sym} 1300 1560 2 0 {name=l156 lab=AVDD}
T {NAND latch} 1220 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1560 0 0 {name=M38 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1590 2 0 {name=l157 lab=QB}
C {lab_pin.sym} 1580 1560 0 0 {name=l158 lab=Q}
C {lab_pin.sym} 1620 1530 2 0 {name=l159 lab=AVDD}
C {lab_pin.sym} 1620 1560 2 0 {name=l160 lab=AVDD}
T {NAND latch} 1540 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=M39 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 2 0 {name=l161 lab=QB}
C {lab_pin.sym} -20 1820 0 0 {name=l162 lab=RSTB}
C {lab_pin.sym} 20 1850 2 0 {name=l163 lab=NQB}
C {lab_pin.sym} 20 1820 2 0 {name=l164 lab=AVSS}
T {series pair, twice the width} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1820 0 0 {name=M40 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1790 2 0 {name=l165 lab=NQB}
C {lab_pin.sym} 300 1820 0 0 {name=l166 lab=Q}
C {lab_pin.sym} 340 1850 2 0 {name=l167 lab=AVSS}
C {lab_pin.sym} 340 1820 2 0 {name=l168 lab=AVSS}
T {series pair, twice the width} 260 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1820 0 0 {name=M41 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1850 2 0 {name=l169 lab=DEC_H}
C {lab_pin.sym} 620 1820 0 0 {name=l170 lab=QB}
C {lab_pin.sym} 660 1790 2 0 {name=l171 lab=AVDD}
C {lab_pin.sym} 660 1820 2 0 {name=l172 lab=AVDD}
T {drives the level_down input} 580 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1820 0 0 {name=M42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1790 2 0 {name=l173 lab=DEC_H}
C {lab_pin.sym} 940 1820 0 0 {name=l174 lab=QB}
C {lab_pin.sym} 980 1850 2 0 {name=l175 lab=AVSS}
C {lab_pin.sym} 980 1820 2 0 {name=l176 lab=AVSS}
T {drives the level_down input} 900 1870 0 0 0.2 0.2 {}
T {hold followers} -60 1990 0 0 0.3 0.3 {}
T {The pair's steering moves its common source by hundreds of mV. Constant-current followers,
each in its own well, keep that off the floating top plates, whose charge then sees only
nodes that stay put.} -60 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MF1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 2 0 {name=l177 lab=AVSS}
C {lab_pin.sym} -20 2080 0 0 {name=l178 lab=AZ_TOP}
C {lab_pin.sym} 20 2050 2 0 {name=l179 lab=FA}
C {lab_pin.sym} 20 2080 2 0 {name=l180 lab=FA}
T {80 um2 for offset, bulk on source} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2080 0 0 {name=MF2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2110 2 0 {name=l181 lab=AVSS}
C {lab_pin.sym} 300 2080 0 0 {name=l182 lab=HOLD_PK}
C {lab_pin.sym} 340 2050 2 0 {name=l183 lab=FP}
C {lab_pin.sym} 340 2080 2 0 {name=l184 lab=FP}
T {same as MF1} 260 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2080 0 0 {name=MS1 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2110 2 0 {name=l185 lab=FA}
C {lab_pin.sym} 620 2080 0 0 {name=l186 lab=PB}
C {lab_pin.sym} 660 2050 2 0 {name=l187 lab=AVDD}
C {lab_pin.sym} 660 2080 2 0 {name=l188 lab=AVDD}
T {5 uA, long for matching} 580 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2080 0 0 {name=MS2 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2110 2 0 {name=l189 lab=FP}
C {lab_pin.sym} 940 2080 0 0 {name=l190 lab=PB}
C {lab_pin.sym} 980 2050 2 0 {name=l191 lab=AVDD}
C {lab_pin.sym} 980 2080 2 0 {name=l192 lab=AVDD}
T {same as MS1} 900 2130 0 0 0.2 0.2 {}
