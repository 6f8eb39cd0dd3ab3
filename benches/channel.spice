* Channel fixture

.include cells/shaper.spice
.include cells/knitag.spice
.include benches/sequencer_cosim.spice

* supplies through their package resistance
vavdd avdd_source 0 {vdd}
ravdd avdd_source AVDD 0.5
cavdd AVDD 0 1n
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source DVDD 0.5
cdvdd DVDD 0 1n

* clock, reset and SYNC with real edges
vclk clk_source 0 pulse(0 {dvdd} 0 1n 1n 11.5n 25n)
rclk clk_source CLK 50
vrst rst_source 0 pwl(0 0 200n 0 201n {dvdd})
rrst rst_source RST_N 50
vsync sync_source 0 pulse(0 {dvdd} {sync_first} 1n 1n {sync_high} 4u)
rsync sync_source SYNC 50
vtest test_source 0 dc {test_level}
rtest test_source TEST 50

* delay code pins, set by the tester procedure
vdelay0 delay0_source 0 dc 0
vdelay1 delay1_source 0 dc 0
vdelay2 delay2_source 0 dc 0
vdelay3 delay3_source 0 dc 0
vdelay4 delay4_source 0 dc 0
vdelay5 delay5_source 0 dc 0
rdelay0 delay0_source DELAY0 50
rdelay1 delay1_source DELAY1 50
rdelay2 delay2_source DELAY2 50
rdelay3 delay3_source DELAY3 50
rdelay4 delay4_source DELAY4 50
rdelay5 delay5_source DELAY5 50

* threshold DAC, bias reference and anode capacitance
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

xdut IN VTH IREF PROBE CLK RST_N SYNC TEST DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 HIT
+ AVDD 0 DVDD 0 knitag
