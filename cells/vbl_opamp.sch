v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUT}
C {opin.sym} -400 120 0 0 {name=p7 lab=D}
C {ipin.sym} -400 160 0 0 {name=p8 lab=DG}
C {iopin.sym} -400 200 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 240 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -400 280 0 0 {name=p6 lab=AVSS}
T {DG is tied to D in vbl_buffer, and the stability testbench opens it} -440 320 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB w=10u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=AVSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=AVSS}
T {IBIAS diode, long L for mirror accuracy} -40 60 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MNM w=5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=AVSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=AVSS}
T {half of MNB, sets the PMOS reference at IBIAS/2} 160 60 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPB w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=AVDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=AVDD}
T {PMOS reference diode, unit finger of the PMOS sources} 360 60 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPT w=60u l=2u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=AVDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=AVDD}
T {tail, 6 unit fingers = 3 x IBIAS, sets the input noise} 560 60 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP1 w=120u l=1u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=N1}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=TAIL}
T {input pair kept large for offset and noise, body on TAIL} -40 360 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=MP2 w=120u l=1u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 220 330 0 0 {name=l23 lab=G}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=TAIL}
T {matched to MP1} 160 360 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN3 w=12u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=N1}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=AVSS}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=AVSS}
T {mirror load, W/L 6 keeps MN4 saturated with G at 0.33 V at ss_cold} 360 360 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN4 w=12u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=G}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=N1}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=AVSS}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=AVSS}
T {matched to MN3} 560 360 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MCG w=80u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=G}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=D}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=OUT}
T {common gate of the flipped follower, own n-well on OUT and short L to keep G above 0.3 V} -40 660 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MSK w=20u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l37 lab=D}
C {lab_pin.sym} 180 600 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 220 630 0 0 {name=l39 lab=AVSS}
C {lab_pin.sym} 220 600 0 0 {name=l40 lab=AVSS}
T {MCG current, 2 x IBIAS} 160 660 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MN5 w=60u l=0.5u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=DG}
C {lab_pin.sym} 420 630 0 0 {name=l43 lab=AVSS}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=AVSS}
T {shunt device at 35 uA, short L for a small gate load on D} 360 660 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MPS w=110u l=2u ng=11 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=AVDD}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 620 630 0 0 {name=l47 lab=OUT}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=AVDD}
T {output source, 11 unit fingers carry the MCG and MN5 currents} 560 660 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CM model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l49 lab=D}
C {lab_pin.sym} 0 930 0 0 {name=l50 lab=OUT}
T {Miller capacitor across MN5, 0.38 pF for 71 to 75 degrees in the local loop} -40 960 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=CG model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l51 lab=G}
C {lab_pin.sym} 200 930 0 0 {name=l52 lab=AVSS}
T {outer loop pole, 1.94 pF for 15 to 22 MHz} 160 960 0 0 0.12 0.12 {}
T {estimated wire loads} 880 -80 0 0 0.2 0.2 {}
C {capa.sym} 920 0 0 0 {name=Cw_OUT m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 920 -30 0 0 {name=lw0a lab=OUT}
C {lab_pin.sym} 920 30 0 0 {name=lw0b lab=AVSS}
C {capa.sym} 1040 0 0 0 {name=Cw_N1 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1040 -30 0 0 {name=lw1a lab=N1}
C {lab_pin.sym} 1040 30 0 0 {name=lw1b lab=AVSS}
C {capa.sym} 1160 0 0 0 {name=Cw_G m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1160 -30 0 0 {name=lw2a lab=G}
C {lab_pin.sym} 1160 30 0 0 {name=lw2b lab=AVSS}
C {capa.sym} 1280 0 0 0 {name=Cw_D m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1280 -30 0 0 {name=lw3a lab=D}
C {lab_pin.sym} 1280 30 0 0 {name=lw3b lab=AVSS}
C {capa.sym} 1400 0 0 0 {name=Cw_TAIL m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1400 -30 0 0 {name=lw4a lab=TAIL}
C {lab_pin.sym} 1400 30 0 0 {name=lw4b lab=AVSS}
