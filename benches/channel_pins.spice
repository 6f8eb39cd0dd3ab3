* Channel pins and loads shared by the fixtures

* threshold DAC, bias reference and anode capacitance
.include benches/vth_scale.spice
vvth vth_source 0 dc {vth}
rvth vth_source VTH 200
cvth VTH 0 10p
iref 0 IREF 10u
riref IREF 0 100meg
cin IN 0 10p

* tester input on PROBE (10 pF and 1 MOhm) and logic load on HIT
cprobe PROBE 0 10p
rprobe PROBE 0 1meg
chit HIT 0 5p

xdut IN VTH IREF PROBE CLK RST_N SYNC TEST DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5
+ QMODE QCODE0 QCODE1 QCODE2 QCODE3 QCODE4 QCODE5 HIT AVDD 0 DVDD 0 knitag
