v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {probe_buffer} -400 -200 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ENB}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUT}
C {ipin.sym} -400 160 0 0 {name=p5 lab=FB}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IBIAS}
C {iopin.sym} -400 240 0 0 {name=p7 lab=AVDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=AVSS}
T {cuts the bias input when off} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 2 0 {name=l5 lab=NB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 340 30 2 0 {name=l7 lab=AVSS}
C {lab_pin.sym} 340 0 2 0 {name=l8 lab=AVSS}
T {10 uA reference diode} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 2 0 {name=l9 lab=NB}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 660 30 2 0 {name=l11 lab=AVSS}
C {lab_pin.sym} 660 0 2 0 {name=l12 lab=AVSS}
T {holds the mirror off} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M4 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 2 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 980 30 2 0 {name=l15 lab=AVSS}
C {lab_pin.sym} 980 0 2 0 {name=l16 lab=AVSS}
T {40 uA tail, low Vds at 0.9 V input} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M5 l=0.5u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 2 0 {name=l17 lab=X}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 1300 30 2 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 1300 0 2 0 {name=l20 lab=AVSS}
T {weak inversion, input down to 0.9 V} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M6 l=0.5u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 2 0 {name=l21 lab=MR}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=FB}
C {lab_pin.sym} 1620 30 2 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 1620 0 2 0 {name=l24 lab=AVSS}
T {weak inversion, input down to 0.9 V} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M7 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 2 0 {name=l25 lab=X}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=MR}
C {lab_pin.sym} 20 230 2 0 {name=l27 lab=AVDD}
C {lab_pin.sym} 20 260 2 0 {name=l28 lab=AVDD}
T {mirror load, 20 uA} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=M8 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 2 0 {name=l29 lab=MR}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=MR}
C {lab_pin.sym} 340 230 2 0 {name=l31 lab=AVDD}
C {lab_pin.sym} 340 260 2 0 {name=l32 lab=AVDD}
T {mirror load, 20 uA} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=M9 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 2 0 {name=l33 lab=OUT}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=X}
C {lab_pin.sym} 660 230 2 0 {name=l35 lab=AVDD}
C {lab_pin.sym} 660 260 2 0 {name=l36 lab=AVDD}
T {ten times M7, no systematic offset} 580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=M10 l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 2 0 {name=l37 lab=OUT}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 980 290 2 0 {name=l39 lab=AVSS}
C {lab_pin.sym} 980 260 2 0 {name=l40 lab=AVSS}
T {200 uA for slew into 10 pF} 900 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 260 0 0 {name=R1 w=2u l=35u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 230 0 0 {name=l41 lab=X}
C {lab_pin.sym} 1280 290 0 0 {name=l42 lab=CZ}
T {4.5 kOhm, zero placed for 60 degrees} 1220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=C1 model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l43 lab=OUT}
C {lab_pin.sym} 1600 290 0 0 {name=l44 lab=CZ}
T {3 pF Miller, sets GBW with gm of M5} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 2 0 {name=l45 lab=X}
C {lab_pin.sym} -20 520 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 20 490 2 0 {name=l47 lab=AVDD}
C {lab_pin.sym} 20 520 2 0 {name=l48 lab=AVDD}
T {off, holds M9 off} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 520 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 550 2 0 {name=l49 lab=MR}
C {lab_pin.sym} 300 520 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 340 490 2 0 {name=l51 lab=AVDD}
C {lab_pin.sym} 340 520 2 0 {name=l52 lab=AVDD}
T {off, holds the load mirror off} 260 570 0 0 0.2 0.2 {}
T {estimated wire loads} 1880 -80 0 0 0.2 0.2 {}
C {capa.sym} 1920 0 0 0 {name=Cw_OUT m=1 value=50f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1920 -30 0 0 {name=lw0a lab=OUT}
C {lab_pin.sym} 1920 30 0 0 {name=lw0b lab=AVSS}
C {capa.sym} 2040 0 0 0 {name=Cw_X m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2040 -30 0 0 {name=lw1a lab=X}
C {lab_pin.sym} 2040 30 0 0 {name=lw1b lab=AVSS}
C {capa.sym} 2160 0 0 0 {name=Cw_TAIL m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2160 -30 0 0 {name=lw2a lab=TAIL}
C {lab_pin.sym} 2160 30 0 0 {name=lw2b lab=AVSS}
C {capa.sym} 2280 0 0 0 {name=Cw_NB m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2280 -30 0 0 {name=lw3a lab=NB}
C {lab_pin.sym} 2280 30 0 0 {name=lw3b lab=AVSS}
