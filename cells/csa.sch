v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 80 0 0 {name=p3 lab=FB}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VCM}
C {ipin.sym} -400 160 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -400 200 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=NB0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SB0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=AVSS}
T {unit sink, long for matching} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RSB w=0.5u l=46u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=SB0}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=AVSS}
T {unit degeneration, matches RS3} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MNB2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=VCN}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=NB0}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=AVSS}
T {same as MN1, copies the folding node} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MN5 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=NB5}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=IBIAS}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=SB5}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=AVSS}
T {one unit, 10 uA into PMOS reference} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RS5 w=0.5u l=46u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l15 lab=SB5}
C {lab_pin.sym} 1040 30 0 0 {name=l16 lab=AVSS}
T {unit degeneration} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MN7 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l17 lab=PBC}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=VCN}
C {lab_pin.sym} 1320 30 0 0 {name=l19 lab=NB5}
C {lab_pin.sym} 1320 0 0 0 {name=l20 lab=AVSS}
T {cascode} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RB w=0.5u l=21.5u model=rppd body=AVSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 0 250 0 0 {name=l22 lab=PBC}
T {sets the PMOS mirror drains} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=MPB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l23 lab=AVDD}
C {lab_pin.sym} 240 220 0 0 {name=l24 lab=PB}
C {lab_pin.sym} 280 250 0 0 {name=l25 lab=PB1}
C {lab_pin.sym} 280 220 0 0 {name=l26 lab=AVDD}
T {PMOS unit} 220 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=MPB2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l27 lab=PB1}
C {lab_pin.sym} 500 220 0 0 {name=l28 lab=PBC}
C {lab_pin.sym} 540 250 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 540 220 0 0 {name=l30 lab=AVDD}
T {cascode} 480 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=MP5 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l31 lab=AVDD}
C {lab_pin.sym} 760 220 0 0 {name=l32 lab=PB}
C {lab_pin.sym} 800 250 0 0 {name=l33 lab=P51}
C {lab_pin.sym} 800 220 0 0 {name=l34 lab=AVDD}
T {one unit, 10 uA for VCN} 740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=MP6 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l35 lab=P51}
C {lab_pin.sym} 1020 220 0 0 {name=l36 lab=PBC}
C {lab_pin.sym} 1060 250 0 0 {name=l37 lab=VCN}
C {lab_pin.sym} 1060 220 0 0 {name=l38 lab=AVDD}
T {cascode} 1000 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 220 0 0 {name=MN6 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l39 lab=VCN}
C {lab_pin.sym} 1280 220 0 0 {name=l40 lab=VCN}
C {lab_pin.sym} 1320 250 0 0 {name=l41 lab=S6}
C {lab_pin.sym} 1320 220 0 0 {name=l42 lab=AVSS}
T {copy of MN1, so the folding nodes sit at the drop on R6} 1260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R6 w=0.5u l=55u model=rppd body=AVSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 0 410 0 0 {name=l43 lab=S6}
C {lab_pin.sym} 0 470 0 0 {name=l44 lab=AVSS}
T {0.58 V, degeneration plus sink saturation} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=MP0 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l45 lab=AVDD}
C {lab_pin.sym} 240 440 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 280 470 0 0 {name=l47 lab=T1}
C {lab_pin.sym} 280 440 0 0 {name=l48 lab=AVDD}
T {four units, 40 uA tail, set by the shaper tail 3.75 us after a pulse, not by noise} 220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=MP3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l49 lab=T1}
C {lab_pin.sym} 500 440 0 0 {name=l50 lab=PBC}
C {lab_pin.sym} 540 470 0 0 {name=l51 lab=TAIL}
C {lab_pin.sym} 540 440 0 0 {name=l52 lab=AVDD}
T {four cascode units} 480 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 440 0 0 {name=MP1 l=0.5u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l53 lab=TAIL}
C {lab_pin.sym} 760 440 0 0 {name=l54 lab=IN}
C {lab_pin.sym} 800 470 0 0 {name=l55 lab=X1}
C {lab_pin.sym} 800 440 0 0 {name=l56 lab=TAIL}
T {wide and short, near weak inversion for low noise} 740 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 440 0 0 {name=MP2 l=0.5u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l57 lab=TAIL}
C {lab_pin.sym} 1020 440 0 0 {name=l58 lab=VCM}
C {lab_pin.sym} 1060 470 0 0 {name=l59 lab=X2}
C {lab_pin.sym} 1060 440 0 0 {name=l60 lab=TAIL}
T {matches MP1} 1000 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 440 0 0 {name=MN3 l=2u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l61 lab=X1}
C {lab_pin.sym} 1280 440 0 0 {name=l62 lab=IBIAS}
C {lab_pin.sym} 1320 470 0 0 {name=l63 lab=S3}
C {lab_pin.sym} 1320 440 0 0 {name=l64 lab=AVSS}
T {three units, 30 uA, half the tail plus the 10 uA load} 1260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MN4 l=2u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=X2}
C {lab_pin.sym} -20 660 0 0 {name=l66 lab=IBIAS}
C {lab_pin.sym} 20 690 0 0 {name=l67 lab=S4}
C {lab_pin.sym} 20 660 0 0 {name=l68 lab=AVSS}
T {matches MN3} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 660 0 0 {name=RS3 w=1.5u l=46u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 630 0 0 {name=l69 lab=S3}
C {lab_pin.sym} 260 690 0 0 {name=l70 lab=AVSS}
T {three units, 0.24 V of degeneration halves the sink noise} 220 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 660 0 0 {name=RS4 w=1.5u l=46u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 630 0 0 {name=l71 lab=S4}
C {lab_pin.sym} 520 690 0 0 {name=l72 lab=AVSS}
T {matches RS3} 480 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 660 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l73 lab=OUT}
C {lab_pin.sym} 760 660 0 0 {name=l74 lab=VCN}
C {lab_pin.sym} 800 690 0 0 {name=l75 lab=X1}
C {lab_pin.sym} 800 660 0 0 {name=l76 lab=AVSS}
T {cascode, fast folding node} 740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 660 0 0 {name=MN2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l77 lab=NB}
C {lab_pin.sym} 1020 660 0 0 {name=l78 lab=VCN}
C {lab_pin.sym} 1060 690 0 0 {name=l79 lab=X2}
C {lab_pin.sym} 1060 660 0 0 {name=l80 lab=AVSS}
T {matches MN1} 1000 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 660 0 0 {name=RC w=0.5u l=21.5u model=rppd body=AVSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1300 630 0 0 {name=l81 lab=NA}
C {lab_pin.sym} 1300 690 0 0 {name=l82 lab=NB}
T {sets about 0.35 V on the mirror drains} 1260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MP8 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l83 lab=AVDD}
C {lab_pin.sym} -20 880 0 0 {name=l84 lab=NA}
C {lab_pin.sym} 20 910 0 0 {name=l85 lab=Y2}
C {lab_pin.sym} 20 880 0 0 {name=l86 lab=AVDD}
T {PMOS unit, 10 uA} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 880 0 0 {name=MP7 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l87 lab=AVDD}
C {lab_pin.sym} 240 880 0 0 {name=l88 lab=NA}
C {lab_pin.sym} 280 910 0 0 {name=l89 lab=Y1}
C {lab_pin.sym} 280 880 0 0 {name=l90 lab=AVDD}
T {matches MP8} 220 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 880 0 0 {name=MP10 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l91 lab=Y2}
C {lab_pin.sym} 500 880 0 0 {name=l92 lab=NB}
C {lab_pin.sym} 540 910 0 0 {name=l93 lab=NA}
C {lab_pin.sym} 540 880 0 0 {name=l94 lab=AVDD}
T {cascode} 480 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 880 0 0 {name=MP9 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 0 {name=l95 lab=Y1}
C {lab_pin.sym} 760 880 0 0 {name=l96 lab=NB}
C {lab_pin.sym} 800 910 0 0 {name=l97 lab=OUT}
C {lab_pin.sym} 800 880 0 0 {name=l98 lab=AVDD}
T {matches MP10} 740 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 880 0 0 {name=CF model=cap_cmim w=31.72u l=31.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 850 0 0 {name=l99 lab=IN}
C {lab_pin.sym} 1040 910 0 0 {name=l100 lab=FB}
T {1.51 pF, keeps Rf Cf at the 1.5 us of Rpz Cpz} 1000 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 880 0 0 {name=RF w=0.5u l=120.9u model=rppd body=AVSS spiceprefix=X b=15 m=1}
C {lab_pin.sym} 1300 850 0 0 {name=l101 lab=IN}
C {lab_pin.sym} 1300 910 0 0 {name=l102 lab=FB}
T {1 MOhm, 1.5 us with CF} 1260 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MCL l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l103 lab=FB}
C {lab_pin.sym} -20 1100 0 0 {name=l104 lab=IN}
C {lab_pin.sym} 20 1130 0 0 {name=l105 lab=IN}
C {lab_pin.sym} 20 1100 0 0 {name=l106 lab=AVDD}
T {well on AVDD, opens beyond 1.1 V} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1100 0 0 {name=MSU l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l107 lab=PBC}
C {lab_pin.sym} 240 1100 0 0 {name=l108 lab=IBIAS}
C {lab_pin.sym} 280 1130 0 0 {name=l109 lab=VCN}
C {lab_pin.sym} 280 1100 0 0 {name=l110 lab=AVSS}
T {start-up, off once VCN is above IBIAS} 220 1150 0 0 0.2 0.2 {}
T {estimated wire loads} 1580 -80 0 0 0.2 0.2 {}
C {capa.sym} 1620 0 0 0 {name=Cw_IN m=1 value=50f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1620 -30 0 0 {name=lw0a lab=IN}
C {lab_pin.sym} 1620 30 0 0 {name=lw0b lab=AVSS}
C {capa.sym} 1740 0 0 0 {name=Cw_OUT m=1 value=30f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1740 -30 0 0 {name=lw1a lab=OUT}
C {lab_pin.sym} 1740 30 0 0 {name=lw1b lab=AVSS}
C {capa.sym} 1860 0 0 0 {name=Cw_FB m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1860 -30 0 0 {name=lw2a lab=FB}
C {lab_pin.sym} 1860 30 0 0 {name=lw2b lab=AVSS}
C {capa.sym} 1980 0 0 0 {name=Cw_X1 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1980 -30 0 0 {name=lw3a lab=X1}
C {lab_pin.sym} 1980 30 0 0 {name=lw3b lab=AVSS}
C {capa.sym} 2100 0 0 0 {name=Cw_X2 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2100 -30 0 0 {name=lw4a lab=X2}
C {lab_pin.sym} 2100 30 0 0 {name=lw4b lab=AVSS}
C {capa.sym} 2220 0 0 0 {name=Cw_TAIL m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2220 -30 0 0 {name=lw5a lab=TAIL}
C {lab_pin.sym} 2220 30 0 0 {name=lw5b lab=AVSS}
