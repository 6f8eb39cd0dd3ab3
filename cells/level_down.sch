v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_down} -400 -200 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {opin.sym} -400 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 80 0 0 {name=p3 lab=DVDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=YB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=DVDD}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=DVDD}
T {hv gate takes the AVDD-level input} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 2 0 {name=l5 lab=YB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 340 30 2 0 {name=l7 lab=AVSS}
C {lab_pin.sym} 340 0 2 0 {name=l8 lab=AVSS}
T {hv gate takes the AVDD-level input} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 2 0 {name=l9 lab=Y}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=YB}
C {lab_pin.sym} 660 -30 2 0 {name=l11 lab=DVDD}
C {lab_pin.sym} 660 0 2 0 {name=l12 lab=DVDD}
T {restores the edge for one logic input} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 2 0 {name=l13 lab=Y}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=YB}
C {lab_pin.sym} 980 30 2 0 {name=l15 lab=AVSS}
C {lab_pin.sym} 980 0 2 0 {name=l16 lab=AVSS}
T {restores the edge for one logic input} 900 50 0 0 0.2 0.2 {}
T {estimated wire loads} 1240 -80 0 0 0.2 0.2 {}
C {capa.sym} 1280 0 0 0 {name=Cw_Y m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1280 -30 0 0 {name=lw0a lab=Y}
C {lab_pin.sym} 1280 30 0 0 {name=lw0b lab=AVSS}
C {capa.sym} 1400 0 0 0 {name=Cw_YB m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1400 -30 0 0 {name=lw1a lab=YB}
C {lab_pin.sym} 1400 30 0 0 {name=lw1b lab=AVSS}
