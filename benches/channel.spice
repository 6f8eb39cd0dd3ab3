* Channel fixture

.include cells/shaper.spice
.include cells/knitag.spice
.include benches/sequencer_cosim.spice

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

.include benches/channel_pins.spice
