* Frame-table phases in place of the sequencer, for long analog testbenches

.subckt sequencer CLK RST_N SYNC TEST DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 QMODE QCODE0 QCODE1 QCODE2 QCODE3
+ QCODE4 QCODE5 DEC AZ_TRACK PK_TRACK TH_SEL CMP_STROBE PROBE_EN HIT BOT_GROUND Q_ON Q_RESET Q_BIT0 Q_BIT1 Q_BIT2
+ Q_BIT3 Q_BIT4 Q_BIT5 DVDD DVSS

* cycle 0 falls 68.5 ns after a SYNC edge, as the sequencer's three stages put it; the co-simulated
* sequencer's outputs come 2 ns later, through the output delay of its d_cosim model
* The sources take 1 ns edges ahead of the kit buffers. With 100 ps edges, two threshold samples stopped with
* "timestep too small" at the peak-hold edge.
.param cycle=25n frame_zero={phase_first + 68.5n} swing={dvdd * (1 - test_mode)}
.param vth_swing={swing * (1 - qmode)} qth_swing={swing * qmode} bot_level={dvdd * (1 - qmode)}
vaz az_a DVSS pulse({dvdd} {dvdd - swing} {frame_zero} 1n 1n {(peak_cycle + 6) * cycle - 1n} {frame_period})
vpk pk_a DVSS pulse({dvdd} {dvdd - swing} {frame_zero + peak_cycle * cycle} 1n 1n {6 * cycle - 1n} {frame_period})
vth th_a DVSS pulse(0 {vth_swing} {frame_zero + cycle} 1n 1n {(peak_cycle + 4) * cycle - 1n} {frame_period})
vstb stb_a DVSS pulse(0 {swing} {frame_zero + (peak_cycle + 2) * cycle} 1n 1n {3 * cycle - 1n} {frame_period})
vprobe probe_a DVSS dc {dvdd * test_mode}

* charge threshold phases: bot_ground follows th_sel in VTH mode, the step window is cycles 2 to 18 in QTH mode
vbot bot_a DVSS pulse({bot_level} {bot_level - vth_swing} {frame_zero + cycle} 1n 1n {(peak_cycle + 4) * cycle - 1n}
+ {frame_period})
vqon q_on_a DVSS dc {dvdd * qmode}
vqrst q_rst_a DVSS pulse({dvdd} {dvdd - qth_swing} {frame_zero + cycle} 1n 1n {(peak_cycle + 5) * cycle - 1n}
+ {frame_period})
vq0 q0_a DVSS pulse(0 {qth_swing * qbit0} {frame_zero + 2 * cycle} 1n 1n {16 * cycle - 1n} {frame_period})
vq1 q1_a DVSS pulse(0 {qth_swing * qbit1} {frame_zero + 2 * cycle} 1n 1n {16 * cycle - 1n} {frame_period})
vq2 q2_a DVSS pulse(0 {qth_swing * qbit2} {frame_zero + 2 * cycle} 1n 1n {16 * cycle - 1n} {frame_period})
vq3 q3_a DVSS pulse(0 {qth_swing * qbit3} {frame_zero + 2 * cycle} 1n 1n {16 * cycle - 1n} {frame_period})
vq4 q4_a DVSS pulse(0 {qth_swing * qbit4} {frame_zero + 2 * cycle} 1n 1n {16 * cycle - 1n} {frame_period})
vq5 q5_a DVSS pulse(0 {qth_swing * qbit5} {frame_zero + 2 * cycle} 1n 1n {16 * cycle - 1n} {frame_period})

* drive the level shifters through kit buffers, as the logic does
xbuf_az AZ_TRACK az_a DVDD DVSS sg13g2_buf_1
xbuf_pk PK_TRACK pk_a DVDD DVSS sg13g2_buf_1
xbuf_th TH_SEL th_a DVDD DVSS sg13g2_buf_1
xbuf_stb CMP_STROBE stb_a DVDD DVSS sg13g2_buf_1
xbuf_probe PROBE_EN probe_a DVDD DVSS sg13g2_buf_1
xbuf_hit HIT DVSS DVDD DVSS sg13g2_buf_1
xbuf_bot BOT_GROUND bot_a DVDD DVSS sg13g2_buf_1
xbuf_qon Q_ON q_on_a DVDD DVSS sg13g2_buf_1
xbuf_qrst Q_RESET q_rst_a DVDD DVSS sg13g2_buf_1
xbuf_q0 Q_BIT0 q0_a DVDD DVSS sg13g2_buf_1
xbuf_q1 Q_BIT1 q1_a DVDD DVSS sg13g2_buf_1
xbuf_q2 Q_BIT2 q2_a DVDD DVSS sg13g2_buf_1
xbuf_q3 Q_BIT3 q3_a DVDD DVSS sg13g2_buf_1
xbuf_q4 Q_BIT4 q4_a DVDD DVSS sg13g2_buf_1
xbuf_q5 Q_BIT5 q5_a DVDD DVSS sg13g2_buf_1
cdec DEC DVSS 5f
.ends
