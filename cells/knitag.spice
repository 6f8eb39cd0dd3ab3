* Knitag channel

.subckt knitag IN VTH IREF PROBE CLK RST_N SYNC TEST DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5
+ QMODE QCODE0 QCODE1 QCODE2 QCODE3 QCODE4 QCODE5 HIT AVDD AVSS DVDD DVSS

* references and bias currents
xbias IREF VCM VBLREF ib_csa ib_sk1 ib_sk2 ib_last ib_vbl ib_core ib_probe ib_q AVDD AVSS bias

* preamplifier and shaper
xcsa IN csa_out csa_out VCM ib_csa AVDD AVSS csa
xshaper csa_out SH VBL VBLREF ib_sk1 ib_sk2 ib_last ib_vbl AVDD AVSS shaper

* holds and comparator
xcore SH VTH HOLD_PK az_bot az_trk az_trkb pk_trk pk_trkb th_sel_h bot_gnd_h stb stbb dec_h ib_core AVDD AVSS
+ tag_core

* charge threshold step on the AZ bottom plate
xqth q0_h q0_hb q1_h q1_hb q2_h q2_hb q3_h q3_hb q4_h q4_hb q5_h q5_hb q_rst_h q_rst_hb q_on_h q_on_hb
+ ib_q VCM az_bot q_int q_int q_sum q_dump q_dump AVDD AVSS qth_dac

* test-mode probe
xprobe HOLD_PK probe_on probe_onb PROBE PROBE ib_probe AVDD AVSS probe_buffer

* level shifters
xup_az az_track az_trk az_trkb DVDD AVDD AVSS level_up
xup_pk pk_track pk_trk pk_trkb DVDD AVDD AVSS level_up
xup_th th_sel th_sel_h th_sel_hb DVDD AVDD AVSS level_up
xup_bot bot_ground bot_gnd_h bot_gnd_hb DVDD AVDD AVSS level_up
xup_stb cmp_strobe stb stbb DVDD AVDD AVSS level_up
xup_probe probe_en probe_on probe_onb DVDD AVDD AVSS level_up
xup_qon q_on q_on_h q_on_hb DVDD AVDD AVSS level_up
xup_qrst q_reset q_rst_h q_rst_hb DVDD AVDD AVSS level_up
xup_q0 q_bit0 q0_h q0_hb DVDD AVDD AVSS level_up
xup_q1 q_bit1 q1_h q1_hb DVDD AVDD AVSS level_up
xup_q2 q_bit2 q2_h q2_hb DVDD AVDD AVSS level_up
xup_q3 q_bit3 q3_h q3_hb DVDD AVDD AVSS level_up
xup_q4 q_bit4 q4_h q4_hb DVDD AVDD AVSS level_up
xup_q5 q_bit5 q5_h q5_hb DVDD AVDD AVSS level_up
xdown dec_h dec DVDD AVSS level_down

* sequencer
xseq CLK RST_N SYNC TEST DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 QMODE QCODE0 QCODE1 QCODE2 QCODE3 QCODE4 QCODE5
+ dec az_track pk_track th_sel cmp_strobe probe_en HIT bot_ground q_on q_reset q_bit0 q_bit1 q_bit2 q_bit3 q_bit4
+ q_bit5 DVDD DVSS sequencer
.ends
