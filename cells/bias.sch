v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 40 0 0 {name=p2 lab=VCM}
C {opin.sym} -400 80 0 0 {name=p3 lab=VBLREF}
C {opin.sym} -400 120 0 0 {name=p4 lab=IB_CSA}
C {opin.sym} -400 160 0 0 {name=p5 lab=IB_SK1}
C {opin.sym} -400 200 0 0 {name=p6 lab=IB_SK2}
C {opin.sym} -400 240 0 0 {name=p7 lab=IB_LAST}
C {opin.sym} -400 280 0 0 {name=p8 lab=IB_VBL}
C {opin.sym} -400 320 0 0 {name=p9 lab=IB_CORE}
C {opin.sym} -400 360 0 0 {name=p10 lab=IB_PROBE}
C {opin.sym} -400 400 0 0 {name=p13 lab=IB_Q}
C {iopin.sym} -400 440 0 0 {name=p11 lab=AVDD}
C {iopin.sym} -400 480 0 0 {name=p12 lab=AVSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RN w=0.5u l=21.5u model=rppd body=AVSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=NG}
T {0.45 V keeps MN0 saturated} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MN0C l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l3 lab=NG}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=IREF}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=N0}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=AVSS}
T {cascode} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN0 l=32u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=N0}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=NG}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=AVSS}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=AVSS}
T {NMOS unit, 1280 um2 because the charge threshold's reference copy starts here} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MN1 l=32u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=N1}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=NG}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=AVSS}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=AVSS}
T {NMOS unit, as MN0 so the 10 uA into MP0 is unchanged} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MN1C l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l15 lab=PG}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=IREF}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=AVSS}
T {cascode} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RP w=0.5u l=21.5u model=rppd body=AVSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=PA}
C {lab_pin.sym} 1300 30 0 0 {name=l20 lab=PG}
T {0.45 V keeps the PMOS mirrors saturated} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MP0C l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l21 lab=P0}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 20 250 0 0 {name=l23 lab=PA}
C {lab_pin.sym} 20 220 0 0 {name=l24 lab=AVDD}
T {cascode} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=MP0 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l25 lab=AVDD}
C {lab_pin.sym} 240 220 0 0 {name=l26 lab=PA}
C {lab_pin.sym} 280 250 0 0 {name=l27 lab=P0}
C {lab_pin.sym} 280 220 0 0 {name=l28 lab=AVDD}
T {PMOS unit, long for matching} 220 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=MP_CSA l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l29 lab=AVDD}
C {lab_pin.sym} 500 220 0 0 {name=l30 lab=PA}
C {lab_pin.sym} 540 250 0 0 {name=l31 lab=D_CSA}
C {lab_pin.sym} 540 220 0 0 {name=l32 lab=AVDD}
T {PMOS unit, 10 uA} 480 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=MPC_CSA l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l33 lab=D_CSA}
C {lab_pin.sym} 760 220 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 800 250 0 0 {name=l35 lab=IB_CSA}
C {lab_pin.sym} 800 220 0 0 {name=l36 lab=AVDD}
T {cascode, flat from 0.6 to 1.5 V} 740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=MP_SK1 l=4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l37 lab=AVDD}
C {lab_pin.sym} 1020 220 0 0 {name=l38 lab=PA}
C {lab_pin.sym} 1060 250 0 0 {name=l39 lab=D_SK1}
C {lab_pin.sym} 1060 220 0 0 {name=l40 lab=AVDD}
T {quarter unit, 2.5 uA, only sets the mirror gate of the opamp} 1000 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 220 0 0 {name=MPC_SK1 l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l41 lab=D_SK1}
C {lab_pin.sym} 1280 220 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 1320 250 0 0 {name=l43 lab=IB_SK1}
C {lab_pin.sym} 1320 220 0 0 {name=l44 lab=AVDD}
T {cascode, flat from 0.6 to 1.5 V} 1260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MP_SK2 l=4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l45 lab=AVDD}
C {lab_pin.sym} -20 440 0 0 {name=l46 lab=PA}
C {lab_pin.sym} 20 470 0 0 {name=l47 lab=D_SK2}
C {lab_pin.sym} 20 440 0 0 {name=l48 lab=AVDD}
T {quarter unit, 2.5 uA, only sets the mirror gate of the opamp} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=MPC_SK2 l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l49 lab=D_SK2}
C {lab_pin.sym} 240 440 0 0 {name=l50 lab=PG}
C {lab_pin.sym} 280 470 0 0 {name=l51 lab=IB_SK2}
C {lab_pin.sym} 280 440 0 0 {name=l52 lab=AVDD}
T {cascode, flat from 0.6 to 1.5 V} 220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=MP_LAST l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l53 lab=AVDD}
C {lab_pin.sym} 500 440 0 0 {name=l54 lab=PA}
C {lab_pin.sym} 540 470 0 0 {name=l55 lab=D_LAST}
C {lab_pin.sym} 540 440 0 0 {name=l56 lab=AVDD}
T {half a unit, 5 uA, only sets the mirror gate of the opamp} 480 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 440 0 0 {name=MPC_LAST l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l57 lab=D_LAST}
C {lab_pin.sym} 760 440 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 800 470 0 0 {name=l59 lab=IB_LAST}
C {lab_pin.sym} 800 440 0 0 {name=l60 lab=AVDD}
T {cascode, flat from 0.6 to 1.5 V} 740 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 440 0 0 {name=MP_VBL l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l61 lab=AVDD}
C {lab_pin.sym} 1020 440 0 0 {name=l62 lab=PA}
C {lab_pin.sym} 1060 470 0 0 {name=l63 lab=D_VBL}
C {lab_pin.sym} 1060 440 0 0 {name=l64 lab=AVDD}
T {PMOS unit, 10 uA} 1000 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 440 0 0 {name=MPC_VBL l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l65 lab=D_VBL}
C {lab_pin.sym} 1280 440 0 0 {name=l66 lab=PG}
C {lab_pin.sym} 1320 470 0 0 {name=l67 lab=IB_VBL}
C {lab_pin.sym} 1320 440 0 0 {name=l68 lab=AVDD}
T {cascode, flat from 0.6 to 1.5 V} 1260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MP_CORE l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l69 lab=AVDD}
C {lab_pin.sym} -20 660 0 0 {name=l70 lab=PA}
C {lab_pin.sym} 20 690 0 0 {name=l71 lab=D_CORE}
C {lab_pin.sym} 20 660 0 0 {name=l72 lab=AVDD}
T {PMOS unit, 10 uA} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 660 0 0 {name=MPC_CORE l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l73 lab=D_CORE}
C {lab_pin.sym} 240 660 0 0 {name=l74 lab=PG}
C {lab_pin.sym} 280 690 0 0 {name=l75 lab=IB_CORE}
C {lab_pin.sym} 280 660 0 0 {name=l76 lab=AVDD}
T {cascode, flat from 0.6 to 1.5 V} 220 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 660 0 0 {name=MP_PROBE l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l77 lab=AVDD}
C {lab_pin.sym} 500 660 0 0 {name=l78 lab=PA}
C {lab_pin.sym} 540 690 0 0 {name=l79 lab=D_PROBE}
C {lab_pin.sym} 540 660 0 0 {name=l80 lab=AVDD}
T {PMOS unit, 10 uA} 480 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 660 0 0 {name=MPC_PROBE l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l81 lab=D_PROBE}
C {lab_pin.sym} 760 660 0 0 {name=l82 lab=PG}
C {lab_pin.sym} 800 690 0 0 {name=l83 lab=IB_PROBE}
C {lab_pin.sym} 800 660 0 0 {name=l84 lab=AVDD}
T {cascode, flat from 0.6 to 1.5 V} 740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 660 0 0 {name=MPV l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l85 lab=AVDD}
C {lab_pin.sym} 1020 660 0 0 {name=l86 lab=PA}
C {lab_pin.sym} 1060 690 0 0 {name=l87 lab=DV}
C {lab_pin.sym} 1060 660 0 0 {name=l88 lab=AVDD}
T {PMOS unit, 10 uA} 1000 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 660 0 0 {name=MPVC l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l89 lab=DV}
C {lab_pin.sym} 1280 660 0 0 {name=l90 lab=PG}
C {lab_pin.sym} 1320 690 0 0 {name=l91 lab=VREF}
C {lab_pin.sym} 1320 660 0 0 {name=l92 lab=AVDD}
T {cascode} 1260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MNV l=10u w=10.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l93 lab=VREF}
C {lab_pin.sym} -20 880 0 0 {name=l94 lab=VREF}
C {lab_pin.sym} 20 910 0 0 {name=l103 lab=AVSS}
C {lab_pin.sym} 20 880 0 0 {name=l104 lab=AVSS}
T {reference diode at its zero-TC current, 1.03 V at 10 uA whatever the resistor corner} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 880 0 0 {name=RFV w=0.5u l=134.6u model=rhigh body=AVSS spiceprefix=X b=14 m=1}
C {lab_pin.sym} 260 850 0 0 {name=l95 lab=VREF}
C {lab_pin.sym} 260 910 0 0 {name=l96 lab=VCM}
T {6 MOhm, corner below 5 kHz at rhigh low} 220 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 880 0 0 {name=CFV model=cap_cmim w=81.65u l=81.65u m=1 spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l97 lab=VCM}
C {lab_pin.sym} 520 910 0 0 {name=l98 lab=AVSS}
T {10 pF} 480 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 880 0 0 {name=RFB w=0.5u l=134.6u model=rhigh body=AVSS spiceprefix=X b=14 m=1}
C {lab_pin.sym} 780 850 0 0 {name=l99 lab=VREF}
C {lab_pin.sym} 780 910 0 0 {name=l100 lab=VBLREF}
T {same as RFV} 740 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 880 0 0 {name=CFB model=cap_cmim w=81.65u l=81.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 850 0 0 {name=l101 lab=VBLREF}
C {lab_pin.sym} 1040 910 0 0 {name=l102 lab=AVSS}
T {same as CFV} 1000 930 0 0 0.2 0.2 {}
T {estimated wire loads} 1580 -80 0 0 0.2 0.2 {}
C {capa.sym} 1620 0 0 0 {name=Cw_VREF m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1620 -30 0 0 {name=lw0a lab=VREF}
C {lab_pin.sym} 1620 30 0 0 {name=lw0b lab=AVSS}
C {capa.sym} 1740 0 0 0 {name=Cw_PA m=1 value=60f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1740 -30 0 0 {name=lw1a lab=PA}
C {lab_pin.sym} 1740 30 0 0 {name=lw1b lab=AVSS}
C {capa.sym} 1860 0 0 0 {name=Cw_PG m=1 value=60f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1860 -30 0 0 {name=lw2a lab=PG}
C {lab_pin.sym} 1860 30 0 0 {name=lw2b lab=AVSS}
C {capa.sym} 1980 0 0 0 {name=Cw_NG m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1980 -30 0 0 {name=lw3a lab=NG}
C {lab_pin.sym} 1980 30 0 0 {name=lw3b lab=AVSS}
C {capa.sym} 2100 0 0 0 {name=Cw_VCM m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2100 -30 0 0 {name=lw4a lab=VCM}
C {lab_pin.sym} 2100 30 0 0 {name=lw4b lab=AVSS}
C {capa.sym} 2220 0 0 0 {name=Cw_VBLREF m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2220 -30 0 0 {name=lw5a lab=VBLREF}
C {lab_pin.sym} 2220 30 0 0 {name=lw5b lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MNQ l=96u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=lqmnq0 lab=NQ1}
C {lab_pin.sym} -20 1100 0 0 {name=lqmnq1 lab=NG}
C {lab_pin.sym} 20 1130 0 0 {name=lqmnq2 lab=AVSS}
C {lab_pin.sym} 20 1100 0 0 {name=lqmnq3 lab=AVSS}
T {charge threshold reference, tenth of MN0 at its density, 1152 um2 for 0.2 mV of Vt sigma} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1100 0 0 {name=MNQC l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=lqmnqc0 lab=PQA}
C {lab_pin.sym} 240 1100 0 0 {name=lqmnqc1 lab=IREF}
C {lab_pin.sym} 280 1130 0 0 {name=lqmnqc2 lab=NQ1}
C {lab_pin.sym} 280 1100 0 0 {name=lqmnqc3 lab=AVSS}
T {cascode at the density of MN1C, so NQ1 sits at N0} 220 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1100 0 0 {name=MPQ0 l=40u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=lqmpq00 lab=AVDD}
C {lab_pin.sym} 500 1100 0 0 {name=lqmpq01 lab=PQA}
C {lab_pin.sym} 540 1130 0 0 {name=lqmpq02 lab=PQ0}
C {lab_pin.sym} 540 1100 0 0 {name=lqmpq03 lab=AVDD}
T {1 uA diode at the density of MP0, 400 um2} 480 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1100 0 0 {name=MPQ0C l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=lqmpq0c0 lab=PQ0}
C {lab_pin.sym} 760 1100 0 0 {name=lqmpq0c1 lab=PG}
C {lab_pin.sym} 800 1130 0 0 {name=lqmpq0c2 lab=PQA}
C {lab_pin.sym} 800 1100 0 0 {name=lqmpq0c3 lab=AVDD}
T {cascode at the density of MP0C, so PG serves it} 740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1100 0 0 {name=MPQ1 l=40u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=lqmpq10 lab=AVDD}
C {lab_pin.sym} 1020 1100 0 0 {name=lqmpq11 lab=PQA}
C {lab_pin.sym} 1060 1130 0 0 {name=lqmpq12 lab=PQ1}
C {lab_pin.sym} 1060 1100 0 0 {name=lqmpq13 lab=AVDD}
T {copy for IB_Q, matched to MPQ0} 1000 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1100 0 0 {name=MPQ1C l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=lqmpq1c0 lab=PQ1}
C {lab_pin.sym} 1280 1100 0 0 {name=lqmpq1c1 lab=PG}
C {lab_pin.sym} 1320 1130 0 0 {name=lqmpq1c2 lab=IB_Q}
C {lab_pin.sym} 1320 1100 0 0 {name=lqmpq1c3 lab=AVDD}
T {cascode, flat from 0.6 to 1.5 V} 1260 1150 0 0 0.2 0.2 {}
C {capa.sym} 2340 0 0 0 {name=Cw_PQA m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2340 -30 0 0 {name=lw6a lab=PQA}
C {lab_pin.sym} 2340 30 0 0 {name=lw6b lab=AVSS}
