* Frame-table phases in place of the sequencer, for long analog testbenches

.subckt sequencer CLK RST_N SYNC TEST DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 DEC
+ AZ_TRACK PK_TRACK TH_SEL CMP_STROBE PROBE_EN HIT DVDD DVSS

* cycle 0 falls 68.5 ns after a SYNC edge, as the sequencer's three stages put it
* The sources take 1 ns edges ahead of the kit buffers. With 100 ps edges, two threshold samples stopped with
* "timestep too small" at the peak-hold edge.
.param cycle=25n frame_zero={phase_first + 68.5n} swing={dvdd * (1 - test_mode)}
vaz az_a DVSS pulse({dvdd} {dvdd - swing} {frame_zero} 1n 1n {(peak_cycle + 6) * cycle - 1n} {frame_period})
vpk pk_a DVSS pulse({dvdd} {dvdd - swing} {frame_zero + peak_cycle * cycle} 1n 1n {6 * cycle - 1n} {frame_period})
vth th_a DVSS pulse(0 {swing} {frame_zero + cycle} 1n 1n {(peak_cycle + 4) * cycle - 1n} {frame_period})
vstb stb_a DVSS pulse(0 {swing} {frame_zero + (peak_cycle + 2) * cycle} 1n 1n {3 * cycle - 1n} {frame_period})
vprobe probe_a DVSS dc {dvdd * test_mode}

* drive the level shifters through kit buffers, as the logic does
xbuf_az AZ_TRACK az_a DVDD DVSS sg13g2_buf_1
xbuf_pk PK_TRACK pk_a DVDD DVSS sg13g2_buf_1
xbuf_th TH_SEL th_a DVDD DVSS sg13g2_buf_1
xbuf_stb CMP_STROBE stb_a DVDD DVSS sg13g2_buf_1
xbuf_probe PROBE_EN probe_a DVDD DVSS sg13g2_buf_1
xbuf_hit HIT DVSS DVDD DVSS sg13g2_buf_1
cdec DEC DVSS 5f
.ends
