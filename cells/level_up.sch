v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_up} -400 -200 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {opin.sym} -400 40 0 0 {name=p2 lab=Y}
C {opin.sym} -400 80 0 0 {name=p3 lab=YB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=DVDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=AB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=DVDD}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=DVDD}
T {input inverter on DVDD} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 2 0 {name=l5 lab=AB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 340 30 2 0 {name=l7 lab=AVSS}
C {lab_pin.sym} 340 0 2 0 {name=l8 lab=AVSS}
T {input inverter on DVDD} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M3 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 2 0 {name=l9 lab=XN}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 660 30 2 0 {name=l11 lab=AVSS}
C {lab_pin.sym} 660 0 2 0 {name=l12 lab=AVSS}
T {wide, only 1.08 V of gate drive at ss} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 2 0 {name=l13 lab=XP}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 980 30 2 0 {name=l15 lab=AVSS}
C {lab_pin.sym} 980 0 2 0 {name=l16 lab=AVSS}
T {wide, only 1.08 V of gate drive at ss} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 2 0 {name=l17 lab=XN}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=XP}
C {lab_pin.sym} 1300 -30 2 0 {name=l19 lab=AVDD}
C {lab_pin.sym} 1300 0 2 0 {name=l20 lab=AVDD}
T {weak, M3 must overpower it at 3.6 V} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 2 0 {name=l21 lab=XP}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=XN}
C {lab_pin.sym} 1620 -30 2 0 {name=l23 lab=AVDD}
C {lab_pin.sym} 1620 0 2 0 {name=l24 lab=AVDD}
T {weak, M4 must overpower it at 3.6 V;
weaker than M5, so that without DVDD the latch
comes up as for a low input (XN high)} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M7 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 2 0 {name=l25 lab=Y}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=XN}
C {lab_pin.sym} 20 230 2 0 {name=l27 lab=AVDD}
C {lab_pin.sym} 20 260 2 0 {name=l28 lab=AVDD}
T {drives 100 fF in a few ns} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 260 0 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 2 0 {name=l29 lab=Y}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=XN}
C {lab_pin.sym} 340 290 2 0 {name=l31 lab=AVSS}
C {lab_pin.sym} 340 260 2 0 {name=l32 lab=AVSS}
T {drives 100 fF in a few ns} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=M9 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 2 0 {name=l33 lab=YB}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=XP}
C {lab_pin.sym} 660 230 2 0 {name=l35 lab=AVDD}
C {lab_pin.sym} 660 260 2 0 {name=l36 lab=AVDD}
T {drives 100 fF in a few ns} 580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 2 0 {name=l37 lab=YB}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=XP}
C {lab_pin.sym} 980 290 2 0 {name=l39 lab=AVSS}
C {lab_pin.sym} 980 260 2 0 {name=l40 lab=AVSS}
T {drives 100 fF in a few ns} 900 310 0 0 0.2 0.2 {}
T {estimated wire loads} 1880 -80 0 0 0.2 0.2 {}
C {capa.sym} 1920 0 0 0 {name=Cw_Y m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1920 -30 0 0 {name=lw0a lab=Y}
C {lab_pin.sym} 1920 30 0 0 {name=lw0b lab=AVSS}
C {capa.sym} 2040 0 0 0 {name=Cw_YB m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2040 -30 0 0 {name=lw1a lab=YB}
C {lab_pin.sym} 2040 30 0 0 {name=lw1b lab=AVSS}
C {capa.sym} 2160 0 0 0 {name=Cw_XN m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2160 -30 0 0 {name=lw2a lab=XN}
C {lab_pin.sym} 2160 30 0 0 {name=lw2b lab=AVSS}
C {capa.sym} 2280 0 0 0 {name=Cw_XP m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2280 -30 0 0 {name=lw3a lab=XP}
C {lab_pin.sym} 2280 30 0 0 {name=lw3b lab=AVSS}
