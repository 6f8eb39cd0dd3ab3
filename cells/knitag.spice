* Knitag channel

.subckt knitag IN VTH IREF PROBE CLK RST_N SYNC TEST DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 HIT
+ AVDD AVSS DVDD DVSS

* references and bias currents
xbias IREF VCM VBLREF ib_csa ib_sk1 ib_sk2 ib_last ib_vbl ib_core ib_probe AVDD AVSS bias

* preamplifier and shaper
xcsa IN csa_out csa_out VCM ib_csa AVDD AVSS csa
xshaper csa_out SH VBL VBLREF ib_sk1 ib_sk2 ib_last ib_vbl AVDD AVSS shaper

* holds and comparator
xcore SH VTH HOLD_PK az_bot az_trk az_trkb pk_trk pk_trkb th_sel_h th_sel_hb stb stbb dec_h ib_core AVDD AVSS tag_core

* test-mode probe
xprobe HOLD_PK probe_on probe_onb PROBE PROBE ib_probe AVDD AVSS probe_buffer

* level shifters
xup_az az_track az_trk az_trkb DVDD AVDD AVSS level_up
xup_pk pk_track pk_trk pk_trkb DVDD AVDD AVSS level_up
xup_th th_sel th_sel_h th_sel_hb DVDD AVDD AVSS level_up
xup_stb cmp_strobe stb stbb DVDD AVDD AVSS level_up
xup_probe probe_en probe_on probe_onb DVDD AVDD AVSS level_up
xdown dec_h dec DVDD AVSS level_down

* sequencer
xseq CLK RST_N SYNC TEST DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 dec
+ az_track pk_track th_sel cmp_strobe probe_en HIT DVDD DVSS sequencer
.ends
