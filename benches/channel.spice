* Channel fixture

.include cells/shaper.spice
.include cells/knitag.spice
.include benches/sequencer_cosim.spice

* clock, reset and SYNC with real edges
vclk clk_source 0 pulse(0 {dvdd} 0 1n 1n 11.5n 25n)
rclk clk_source CLK 50
vrst rst_source 0 pwl(0 0 200n 0 201n {dvdd})
rrst rst_source RST_N 50
vsync sync_source 0 pulse(0 {dvdd} {sync_first} 1n 1n {sync_high} {sync_period})
rsync sync_source SYNC 50
vtest test_source 0 dc {test_level}
rtest test_source TEST 50

.include benches/delay_pins.spice
.include benches/qcode_pins.spice

.include benches/supplies.spice
.include benches/channel_pins.spice
