v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=QB0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=QB0B}
C {ipin.sym} -400 80 0 0 {name=p3 lab=QB1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=QB1B}
C {ipin.sym} -400 160 0 0 {name=p5 lab=QB2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=QB2B}
C {ipin.sym} -400 240 0 0 {name=p7 lab=QB3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=QB3B}
C {ipin.sym} -400 320 0 0 {name=p9 lab=QB4}
C {ipin.sym} -400 360 0 0 {name=p10 lab=QB4B}
C {ipin.sym} -400 400 0 0 {name=p11 lab=QB5}
C {ipin.sym} -400 440 0 0 {name=p12 lab=QB5B}
C {ipin.sym} -400 480 0 0 {name=p13 lab=QRST}
C {ipin.sym} -400 520 0 0 {name=p14 lab=QRSTB}
C {ipin.sym} -400 560 0 0 {name=p15 lab=QON}
C {ipin.sym} -400 600 0 0 {name=p16 lab=QONB}
C {ipin.sym} -400 640 0 0 {name=p17 lab=IQ}
C {ipin.sym} -400 680 0 0 {name=p18 lab=VREF}
C {opin.sym} -400 720 0 0 {name=p19 lab=OUT}
C {iopin.sym} -400 760 0 0 {name=p22 lab=INT}
C {iopin.sym} -400 800 0 0 {name=p23 lab=INTFB}
C {iopin.sym} -400 840 0 0 {name=p24 lab=SUM}
C {iopin.sym} -400 880 0 0 {name=p25 lab=DUMP}
C {iopin.sym} -400 920 0 0 {name=p26 lab=DUMPFB}
C {iopin.sym} -400 960 0 0 {name=p20 lab=AVDD}
C {iopin.sym} -400 1000 0 0 {name=p21 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MSWQ l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IQ}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=QON}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VCQ}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=AVSS}
T {opens the copy's path in VTH mode} -40 50 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} 260 0 0 0 {name=RQ w=0.5u l=15.5u model=rhigh body=AVSS spiceprefix=X b=4 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=VCQ}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=NGQ}
T {cascode headroom, about 0.25 V at 1 uA; five segments of l} 220 50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MCQ l=2u w=46.24u ng=47 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=NGQ}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=VCQ}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=NQ}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=AVSS}
T {cascode at the density of MCU, so NQ sits at NU} 480 50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MQD l=40u w=0.98157u ng=1 m=47 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=NQ}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=NGQ}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=AVSS}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=AVSS}
T {input diode of 47 units, 1 uA; their width sets the unit, trim it here; one instance with m=47 in place of 47, which halves the channel's run time, and the kit scales the threshold mismatch with m} 740 50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1320 0 0 {name=MOFFG l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l199 lab=NGQ}
C {lab_pin.sym} 500 1320 0 0 {name=l200 lab=QONB}
C {lab_pin.sym} 540 1350 0 0 {name=l201 lab=AVSS}
C {lab_pin.sym} 540 1320 0 0 {name=l202 lab=AVSS}
T {holds the mirror off in VTH mode} 480 1370 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1320 0 0 {name=MOFFC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 0 {name=l203 lab=VCQ}
C {lab_pin.sym} 760 1320 0 0 {name=l204 lab=QONB}
C {lab_pin.sym} 800 1350 0 0 {name=l205 lab=AVSS}
C {lab_pin.sym} 800 1320 0 0 {name=l206 lab=AVSS}
T {holds the cascodes off in VTH mode} 740 1370 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1320 0 0 {name=MU0 l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 0 {name=l207 lab=NU0}
C {lab_pin.sym} 1020 1320 0 0 {name=l208 lab=NGQ}
C {lab_pin.sym} 1060 1350 0 0 {name=l209 lab=AVSS}
C {lab_pin.sym} 1060 1320 0 0 {name=l210 lab=AVSS}
T {units of 40 um2 for 0.5% at 3 sigma at code 50, one instance with m as the diode} 1000 1370 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1320 0 0 {name=MCU0 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1290 0 0 {name=l211 lab=ST0}
C {lab_pin.sym} 1280 1320 0 0 {name=l212 lab=VCQ}
C {lab_pin.sym} 1320 1350 0 0 {name=l213 lab=NU0}
C {lab_pin.sym} 1320 1320 0 0 {name=l214 lab=AVSS}
T {cascode, holds NU against the steering edges} 1260 1370 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1320 0 0 {name=MSS0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 0 {name=l215 lab=SUM}
C {lab_pin.sym} 1540 1320 0 0 {name=l216 lab=QB0}
C {lab_pin.sym} 1580 1350 0 0 {name=l217 lab=ST0}
C {lab_pin.sym} 1580 1320 0 0 {name=l218 lab=AVSS}
T {steer into the summing node} 1520 1370 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1320 0 0 {name=MSD0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1290 0 0 {name=l219 lab=DUMP}
C {lab_pin.sym} 1800 1320 0 0 {name=l220 lab=QB0B}
C {lab_pin.sym} 1840 1350 0 0 {name=l221 lab=ST0}
C {lab_pin.sym} 1840 1320 0 0 {name=l222 lab=AVSS}
T {steer into the dump, same size so the edges cancel} 1780 1370 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=MU1 l=40u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l223 lab=NU1}
C {lab_pin.sym} -20 1540 0 0 {name=l224 lab=NGQ}
C {lab_pin.sym} 20 1570 0 0 {name=l225 lab=AVSS}
C {lab_pin.sym} 20 1540 0 0 {name=l226 lab=AVSS}
T {units of 40 um2 for 0.5% at 3 sigma at code 50, one instance with m as the diode} -40 1590 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1540 0 0 {name=MCU1 l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1510 0 0 {name=l231 lab=ST1}
C {lab_pin.sym} 500 1540 0 0 {name=l232 lab=VCQ}
C {lab_pin.sym} 540 1570 0 0 {name=l233 lab=NU1}
C {lab_pin.sym} 540 1540 0 0 {name=l234 lab=AVSS}
T {cascode, holds NU against the steering edges} 480 1590 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1540 0 0 {name=MSS1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1510 0 0 {name=l235 lab=SUM}
C {lab_pin.sym} 760 1540 0 0 {name=l236 lab=QB1}
C {lab_pin.sym} 800 1570 0 0 {name=l237 lab=ST1}
C {lab_pin.sym} 800 1540 0 0 {name=l238 lab=AVSS}
T {steer into the summing node} 740 1590 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1540 0 0 {name=MSD1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 0 {name=l239 lab=DUMP}
C {lab_pin.sym} 1020 1540 0 0 {name=l240 lab=QB1B}
C {lab_pin.sym} 1060 1570 0 0 {name=l241 lab=ST1}
C {lab_pin.sym} 1060 1540 0 0 {name=l242 lab=AVSS}
T {steer into the dump, same size so the edges cancel} 1000 1590 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1540 0 0 {name=MU2 l=40u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1510 0 0 {name=l243 lab=NU2}
C {lab_pin.sym} 1280 1540 0 0 {name=l244 lab=NGQ}
C {lab_pin.sym} 1320 1570 0 0 {name=l245 lab=AVSS}
C {lab_pin.sym} 1320 1540 0 0 {name=l246 lab=AVSS}
T {units of 40 um2 for 0.5% at 3 sigma at code 50, one instance with m as the diode} 1260 1590 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1760 0 0 {name=MCU2 l=2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1730 0 0 {name=l259 lab=ST2}
C {lab_pin.sym} 240 1760 0 0 {name=l260 lab=VCQ}
C {lab_pin.sym} 280 1790 0 0 {name=l261 lab=NU2}
C {lab_pin.sym} 280 1760 0 0 {name=l262 lab=AVSS}
T {cascode, holds NU against the steering edges} 220 1810 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1760 0 0 {name=MSS2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1730 0 0 {name=l263 lab=SUM}
C {lab_pin.sym} 500 1760 0 0 {name=l264 lab=QB2}
C {lab_pin.sym} 540 1790 0 0 {name=l265 lab=ST2}
C {lab_pin.sym} 540 1760 0 0 {name=l266 lab=AVSS}
T {steer into the summing node} 480 1810 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1760 0 0 {name=MSD2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1730 0 0 {name=l267 lab=DUMP}
C {lab_pin.sym} 760 1760 0 0 {name=l268 lab=QB2B}
C {lab_pin.sym} 800 1790 0 0 {name=l269 lab=ST2}
C {lab_pin.sym} 800 1760 0 0 {name=l270 lab=AVSS}
T {steer into the dump, same size so the edges cancel} 740 1810 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1760 0 0 {name=MU3 l=40u w=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 0 {name=l271 lab=NU3}
C {lab_pin.sym} 1020 1760 0 0 {name=l272 lab=NGQ}
C {lab_pin.sym} 1060 1790 0 0 {name=l273 lab=AVSS}
C {lab_pin.sym} 1060 1760 0 0 {name=l274 lab=AVSS}
T {units of 40 um2 for 0.5% at 3 sigma at code 50, one instance with m as the diode} 1000 1810 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1980 0 0 {name=MCU3 l=2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1950 0 0 {name=l303 lab=ST3}
C {lab_pin.sym} 1020 1980 0 0 {name=l304 lab=VCQ}
C {lab_pin.sym} 1060 2010 0 0 {name=l305 lab=NU3}
C {lab_pin.sym} 1060 1980 0 0 {name=l306 lab=AVSS}
T {cascode, holds NU against the steering edges} 1000 2030 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1980 0 0 {name=MSS3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1950 0 0 {name=l307 lab=SUM}
C {lab_pin.sym} 1280 1980 0 0 {name=l308 lab=QB3}
C {lab_pin.sym} 1320 2010 0 0 {name=l309 lab=ST3}
C {lab_pin.sym} 1320 1980 0 0 {name=l310 lab=AVSS}
T {steer into the summing node} 1260 2030 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1980 0 0 {name=MSD3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1950 0 0 {name=l311 lab=DUMP}
C {lab_pin.sym} 1540 1980 0 0 {name=l312 lab=QB3B}
C {lab_pin.sym} 1580 2010 0 0 {name=l313 lab=ST3}
C {lab_pin.sym} 1580 1980 0 0 {name=l314 lab=AVSS}
T {steer into the dump, same size so the edges cancel} 1520 2030 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1980 0 0 {name=MU4 l=40u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1950 0 0 {name=l315 lab=NU4}
C {lab_pin.sym} 1800 1980 0 0 {name=l316 lab=NGQ}
C {lab_pin.sym} 1840 2010 0 0 {name=l317 lab=AVSS}
C {lab_pin.sym} 1840 1980 0 0 {name=l318 lab=AVSS}
T {units of 40 um2 for 0.5% at 3 sigma at code 50, one instance with m as the diode} 1780 2030 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2420 0 0 {name=MCU4 l=2u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2390 0 0 {name=l379 lab=ST4}
C {lab_pin.sym} 1800 2420 0 0 {name=l380 lab=VCQ}
C {lab_pin.sym} 1840 2450 0 0 {name=l381 lab=NU4}
C {lab_pin.sym} 1840 2420 0 0 {name=l382 lab=AVSS}
T {cascode, holds NU against the steering edges} 1780 2470 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2640 0 0 {name=MSS4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l383 lab=SUM}
C {lab_pin.sym} -20 2640 0 0 {name=l384 lab=QB4}
C {lab_pin.sym} 20 2670 0 0 {name=l385 lab=ST4}
C {lab_pin.sym} 20 2640 0 0 {name=l386 lab=AVSS}
T {steer into the summing node} -40 2690 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2640 0 0 {name=MSD4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2610 0 0 {name=l387 lab=DUMP}
C {lab_pin.sym} 240 2640 0 0 {name=l388 lab=QB4B}
C {lab_pin.sym} 280 2670 0 0 {name=l389 lab=ST4}
C {lab_pin.sym} 280 2640 0 0 {name=l390 lab=AVSS}
T {steer into the dump, same size so the edges cancel} 220 2690 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2640 0 0 {name=MU5 l=40u w=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2610 0 0 {name=l391 lab=NU5}
C {lab_pin.sym} 500 2640 0 0 {name=l392 lab=NGQ}
C {lab_pin.sym} 540 2670 0 0 {name=l393 lab=AVSS}
C {lab_pin.sym} 540 2640 0 0 {name=l394 lab=AVSS}
T {units of 40 um2 for 0.5% at 3 sigma at code 50, one instance with m as the diode} 480 2690 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3520 0 0 {name=MCU5 l=2u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3490 0 0 {name=l519 lab=ST5}
C {lab_pin.sym} 500 3520 0 0 {name=l520 lab=VCQ}
C {lab_pin.sym} 540 3550 0 0 {name=l521 lab=NU5}
C {lab_pin.sym} 540 3520 0 0 {name=l522 lab=AVSS}
T {cascode, holds NU against the steering edges} 480 3570 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 3520 0 0 {name=MSS5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3490 0 0 {name=l523 lab=SUM}
C {lab_pin.sym} 760 3520 0 0 {name=l524 lab=QB5}
C {lab_pin.sym} 800 3550 0 0 {name=l525 lab=ST5}
C {lab_pin.sym} 800 3520 0 0 {name=l526 lab=AVSS}
T {steer into the summing node} 740 3570 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3520 0 0 {name=MSD5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3490 0 0 {name=l527 lab=DUMP}
C {lab_pin.sym} 1020 3520 0 0 {name=l528 lab=QB5B}
C {lab_pin.sym} 1060 3550 0 0 {name=l529 lab=ST5}
C {lab_pin.sym} 1060 3520 0 0 {name=l530 lab=AVSS}
T {steer into the dump, same size so the edges cancel} 1000 3570 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 3520 0 0 {name=MNB l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3490 0 0 {name=l531 lab=PB}
C {lab_pin.sym} 1280 3520 0 0 {name=l532 lab=NGQ}
C {lab_pin.sym} 1320 3550 0 0 {name=l533 lab=AVSS}
C {lab_pin.sym} 1320 3520 0 0 {name=l534 lab=AVSS}
T {1.2 uA from the mirror gate at tt, bias of both amplifiers} 1260 3570 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 3520 0 0 {name=MPB l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3490 0 0 {name=l535 lab=AVDD}
C {lab_pin.sym} 1540 3520 0 0 {name=l536 lab=PB}
C {lab_pin.sym} 1580 3550 0 0 {name=l537 lab=PB}
C {lab_pin.sym} 1580 3520 0 0 {name=l538 lab=AVDD}
T {PMOS bias diode} 1520 3570 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 3520 0 0 {name=MPOFF l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 3490 0 0 {name=l539 lab=AVDD}
C {lab_pin.sym} 1800 3520 0 0 {name=l540 lab=QON}
C {lab_pin.sym} 1840 3550 0 0 {name=l541 lab=PB}
C {lab_pin.sym} 1840 3520 0 0 {name=l542 lab=AVDD}
T {turns every PMOS source off in VTH mode} 1780 3570 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3740 0 0 {name=MOFFI l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3710 0 0 {name=l543 lab=INT}
C {lab_pin.sym} -20 3740 0 0 {name=l544 lab=QONB}
C {lab_pin.sym} 20 3770 0 0 {name=l545 lab=AVSS}
C {lab_pin.sym} 20 3740 0 0 {name=l546 lab=AVSS}
T {holds the integrator output low in VTH mode, so that no node floats} -40 3790 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3740 0 0 {name=MOFFN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3710 0 0 {name=l547 lab=N2}
C {lab_pin.sym} 240 3740 0 0 {name=l548 lab=QONB}
C {lab_pin.sym} 280 3770 0 0 {name=l549 lab=AVSS}
C {lab_pin.sym} 280 3740 0 0 {name=l550 lab=AVSS}
T {holds the second stage off in VTH mode} 220 3790 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3740 0 0 {name=MOFFD l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3710 0 0 {name=l551 lab=DUMP}
C {lab_pin.sym} 500 3740 0 0 {name=l552 lab=QONB}
C {lab_pin.sym} 540 3770 0 0 {name=l553 lab=AVSS}
C {lab_pin.sym} 540 3740 0 0 {name=l554 lab=AVSS}
T {holds the dump node low in VTH mode} 480 3790 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 3740 0 0 {name=MOFFND l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3710 0 0 {name=l555 lab=N2D}
C {lab_pin.sym} 760 3740 0 0 {name=l556 lab=QONB}
C {lab_pin.sym} 800 3770 0 0 {name=l557 lab=AVSS}
C {lab_pin.sym} 800 3740 0 0 {name=l558 lab=AVSS}
T {holds the dump buffer's second stage off in VTH mode} 740 3790 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 3740 0 0 {name=MPT l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3710 0 0 {name=l559 lab=AVDD}
C {lab_pin.sym} 1020 3740 0 0 {name=l560 lab=PB}
C {lab_pin.sym} 1060 3770 0 0 {name=l561 lab=TAIL}
C {lab_pin.sym} 1060 3740 0 0 {name=l562 lab=AVDD}
T {tail, 4.6 uA} 1000 3790 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 3740 0 0 {name=MP1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3710 0 0 {name=l563 lab=TAIL}
C {lab_pin.sym} 1280 3740 0 0 {name=l564 lab=SUM}
C {lab_pin.sym} 1320 3770 0 0 {name=l565 lab=N1}
C {lab_pin.sym} 1320 3740 0 0 {name=l566 lab=AVDD}
T {input pair near weak inversion, inverting side} 1260 3790 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 3740 0 0 {name=MP2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3710 0 0 {name=l567 lab=TAIL}
C {lab_pin.sym} 1540 3740 0 0 {name=l568 lab=VREF}
C {lab_pin.sym} 1580 3770 0 0 {name=l569 lab=N2}
C {lab_pin.sym} 1580 3740 0 0 {name=l570 lab=AVDD}
T {matched to MP1, VREF draws no DC} 1520 3790 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 3740 0 0 {name=MN3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3710 0 0 {name=l571 lab=N1}
C {lab_pin.sym} 1800 3740 0 0 {name=l572 lab=N1}
C {lab_pin.sym} 1840 3770 0 0 {name=l573 lab=AVSS}
C {lab_pin.sym} 1840 3740 0 0 {name=l574 lab=AVSS}
T {mirror load} 1780 3790 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3960 0 0 {name=MN4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3930 0 0 {name=l575 lab=N2}
C {lab_pin.sym} -20 3960 0 0 {name=l576 lab=N1}
C {lab_pin.sym} 20 3990 0 0 {name=l577 lab=AVSS}
C {lab_pin.sym} 20 3960 0 0 {name=l578 lab=AVSS}
T {matched to MN3} -40 4010 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3960 0 0 {name=MN5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3930 0 0 {name=l579 lab=INT}
C {lab_pin.sym} 240 3960 0 0 {name=l580 lab=N2}
C {lab_pin.sym} 280 3990 0 0 {name=l581 lab=AVSS}
C {lab_pin.sym} 280 3960 0 0 {name=l582 lab=AVSS}
T {second stage, short for a small load on N2} 220 4010 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 3960 0 0 {name=MP5 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3930 0 0 {name=l583 lab=AVDD}
C {lab_pin.sym} 500 3960 0 0 {name=l584 lab=PB}
C {lab_pin.sym} 540 3990 0 0 {name=l585 lab=INT}
C {lab_pin.sym} 540 3960 0 0 {name=l586 lab=AVDD}
T {output source, 9.2 uA, sources the whole code current} 480 4010 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 780 3960 0 0 {name=CC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 780 3930 0 0 {name=l587 lab=N2}
C {lab_pin.sym} 780 3990 0 0 {name=l588 lab=NZ}
T {Miller capacitor} 740 4010 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1040 3960 0 0 {name=RZ w=0.5u l=70u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 3930 0 0 {name=l589 lab=NZ}
C {lab_pin.sym} 1040 3990 0 0 {name=l590 lab=INT}
T {nulling resistor, about 3/gm of MN5, so that its zero near 11 MHz offsets the output pole of the 2 pF AZ capacitor in reset} 1000 4010 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1300 3960 0 0 {name=CQ model=cap_cmim w=36.515u l=36.515u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 3930 0 0 {name=l591 lab=SUM}
C {lab_pin.sym} 1300 3990 0 0 {name=l592 lab=INTFB}
T {C_q, 2 pF; the step is I T / C_q} 1260 4010 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 3960 0 0 {name=MRST l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3930 0 0 {name=l593 lab=INTFB}
C {lab_pin.sym} 1540 3960 0 0 {name=l594 lab=QRST}
C {lab_pin.sym} 1580 3990 0 0 {name=l595 lab=SUM}
C {lab_pin.sym} 1580 3960 0 0 {name=l596 lab=AVSS}
T {integrator reset} 1520 4010 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 3960 0 0 {name=MRSTD l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3930 0 0 {name=l597 lab=SUM}
C {lab_pin.sym} 1800 3960 0 0 {name=l598 lab=QRSTB}
C {lab_pin.sym} 1840 3990 0 0 {name=l599 lab=SUM}
C {lab_pin.sym} 1840 3960 0 0 {name=l600 lab=AVSS}
T {half-size dummy on the summing side} 1780 4010 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4180 0 0 {name=MNO l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4150 0 0 {name=l601 lab=INT}
C {lab_pin.sym} -20 4180 0 0 {name=l602 lab=QON}
C {lab_pin.sym} 20 4210 0 0 {name=l603 lab=OUT}
C {lab_pin.sym} 20 4180 0 0 {name=l604 lab=AVSS}
T {output switch onto AZ_BOT, NMOS side} -40 4230 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 4180 0 0 {name=MPO l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4150 0 0 {name=l605 lab=INT}
C {lab_pin.sym} 240 4180 0 0 {name=l606 lab=QONB}
C {lab_pin.sym} 280 4210 0 0 {name=l607 lab=OUT}
C {lab_pin.sym} 280 4180 0 0 {name=l608 lab=AVDD}
T {output switch, PMOS side} 220 4230 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 4180 0 0 {name=MPTD l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4150 0 0 {name=l609 lab=AVDD}
C {lab_pin.sym} 500 4180 0 0 {name=l610 lab=PB}
C {lab_pin.sym} 540 4210 0 0 {name=l611 lab=TAILD}
C {lab_pin.sym} 540 4180 0 0 {name=l612 lab=AVDD}
T {tail, 1.2 uA} 480 4230 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 4180 0 0 {name=MP1D l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 4150 0 0 {name=l613 lab=TAILD}
C {lab_pin.sym} 760 4180 0 0 {name=l614 lab=DUMPFB}
C {lab_pin.sym} 800 4210 0 0 {name=l615 lab=N1D}
C {lab_pin.sym} 800 4180 0 0 {name=l616 lab=AVDD}
T {follower input, inverting side} 740 4230 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 4180 0 0 {name=MP2D l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4150 0 0 {name=l617 lab=TAILD}
C {lab_pin.sym} 1020 4180 0 0 {name=l618 lab=VREF}
C {lab_pin.sym} 1060 4210 0 0 {name=l619 lab=N2D}
C {lab_pin.sym} 1060 4180 0 0 {name=l620 lab=AVDD}
T {matched to MP1D} 1000 4230 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 4180 0 0 {name=MN3D l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 4150 0 0 {name=l621 lab=N1D}
C {lab_pin.sym} 1280 4180 0 0 {name=l622 lab=N1D}
C {lab_pin.sym} 1320 4210 0 0 {name=l623 lab=AVSS}
C {lab_pin.sym} 1320 4180 0 0 {name=l624 lab=AVSS}
T {mirror load} 1260 4230 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 4180 0 0 {name=MN4D l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4150 0 0 {name=l625 lab=N2D}
C {lab_pin.sym} 1540 4180 0 0 {name=l626 lab=N1D}
C {lab_pin.sym} 1580 4210 0 0 {name=l627 lab=AVSS}
C {lab_pin.sym} 1580 4180 0 0 {name=l628 lab=AVSS}
T {matched to MN3D} 1520 4230 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 4180 0 0 {name=MN5D l=1u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 4150 0 0 {name=l629 lab=DUMP}
C {lab_pin.sym} 1800 4180 0 0 {name=l630 lab=N2D}
C {lab_pin.sym} 1840 4210 0 0 {name=l631 lab=AVSS}
C {lab_pin.sym} 1840 4180 0 0 {name=l632 lab=AVSS}
T {second stage, short for a small load on N2D} 1780 4230 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4400 0 0 {name=MP5D l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4370 0 0 {name=l633 lab=AVDD}
C {lab_pin.sym} -20 4400 0 0 {name=l634 lab=PB}
C {lab_pin.sym} 20 4430 0 0 {name=l635 lab=DUMP}
C {lab_pin.sym} 20 4400 0 0 {name=l636 lab=AVDD}
T {2.9 uA, sources the whole 63 units} -40 4450 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 260 4400 0 0 {name=CCD model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {lab_pin.sym} 260 4370 0 0 {name=l637 lab=N2D}
C {lab_pin.sym} 260 4430 0 0 {name=l638 lab=NZD}
T {Miller capacitor} 220 4450 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} 520 4400 0 0 {name=RZD w=0.5u l=30u model=rhigh body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 4370 0 0 {name=l639 lab=NZD}
C {lab_pin.sym} 520 4430 0 0 {name=l640 lab=DUMP}
T {nulling resistor, about 2/gm of MN5D for a zero in the left half-plane} 480 4450 0 0 0.12 0.12 {}
T {estimated wire loads} 2240 -80 0 0 0.2 0.2 {}
C {capa.sym} 2280 0 0 0 {name=Cw_SUM m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2280 -30 0 0 {name=lw0a lab=SUM}
C {lab_pin.sym} 2280 30 0 0 {name=lw0b lab=AVSS}
C {capa.sym} 2400 0 0 0 {name=Cw_INT m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2400 -30 0 0 {name=lw1a lab=INT}
C {lab_pin.sym} 2400 30 0 0 {name=lw1b lab=AVSS}
C {capa.sym} 2520 0 0 0 {name=Cw_OUT m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2520 -30 0 0 {name=lw2a lab=OUT}
C {lab_pin.sym} 2520 30 0 0 {name=lw2b lab=AVSS}
C {capa.sym} 2640 0 0 0 {name=Cw_DUMP m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2640 -30 0 0 {name=lw3a lab=DUMP}
C {lab_pin.sym} 2640 30 0 0 {name=lw3b lab=AVSS}
C {capa.sym} 2760 0 0 0 {name=Cw_NGQ m=1 value=40f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2760 -30 0 0 {name=lw4a lab=NGQ}
C {lab_pin.sym} 2760 30 0 0 {name=lw4b lab=AVSS}
C {capa.sym} 2880 0 0 0 {name=Cw_VCQ m=1 value=40f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2880 -30 0 0 {name=lw5a lab=VCQ}
C {lab_pin.sym} 2880 30 0 0 {name=lw5b lab=AVSS}
C {capa.sym} 3000 0 0 0 {name=Cw_PB m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3000 -30 0 0 {name=lw6a lab=PB}
C {lab_pin.sym} 3000 30 0 0 {name=lw6b lab=AVSS}
C {capa.sym} 3120 0 0 0 {name=Cw_N2 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3120 -30 0 0 {name=lw7a lab=N2}
C {lab_pin.sym} 3120 30 0 0 {name=lw7b lab=AVSS}
C {capa.sym} 3240 0 0 0 {name=Cw_N2D m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3240 -30 0 0 {name=lw8a lab=N2D}
C {lab_pin.sym} 3240 30 0 0 {name=lw8b lab=AVSS}
