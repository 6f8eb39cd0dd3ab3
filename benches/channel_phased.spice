* Channel fixture with frame-table phases

.include cells/shaper.spice
.include cells/knitag.spice
.include benches/sequencer_phases.spice

* logic pins, unused by the phase sources
rclk CLK 0 1meg
rrst RST_N 0 1meg
rsync SYNC 0 1meg
rtest TEST 0 1meg
rdelay0 DELAY0 0 1meg
rdelay1 DELAY1 0 1meg
rdelay2 DELAY2 0 1meg
rdelay3 DELAY3 0 1meg
rdelay4 DELAY4 0 1meg
rdelay5 DELAY5 0 1meg

.include benches/qcode_pins.spice
.include benches/supplies.spice
.include benches/channel_pins.spice
