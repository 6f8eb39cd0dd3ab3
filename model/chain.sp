Knitag model block run: CSA and shaper pulse response

* supplies, reference and anode
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
iref 0 IREF 10u
riref IREF 0 100meg
cin IN 0 10p
.param pe=0.144p amp={pe / 5n} start=1u
iin IN 0 pwl(0 0 {start} 0 {start + 1n} {amp} {start + 5n} {amp} {start + 6n} 0)
vvth VTH 0 dc 0

.include cells/shaper.spice

* analog chain as in the channel, both holds tracking
xbias IREF VCM VBLREF ib_csa ib_sk1 ib_sk2 ib_last ib_vbl ib_core ib_probe ib_q AVDD 0 bias
xcsa IN csa_out csa_out VCM ib_csa AVDD 0 csa
xshaper csa_out SH VBL VBLREF ib_sk1 ib_sk2 ib_last ib_vbl AVDD 0 shaper
xcore SH VTH HOLD_PK az_bot az_trk az_trkb pk_trk pk_trkb th_sel_h th_sel_hb stb stbb dec_h ib_core AVDD 0 tag_core
xprobe HOLD_PK probe_on probe_onb PROBE PROBE ib_probe AVDD 0 probe_buffer
cprobe PROBE 0 10p
rprobe PROBE 0 1meg

* static phases through the level shifters
vtrack track 0 dc {dvdd}
xup_az track az_trk az_trkb DVDD AVDD 0 level_up
xup_pk track pk_trk pk_trkb DVDD AVDD 0 level_up
xup_th 0 th_sel_h th_sel_hb DVDD AVDD 0 level_up
xup_stb 0 stb stbb DVDD AVDD 0 level_up
xup_probe 0 probe_on probe_onb DVDD AVDD 0 level_up
xdown dec_h dec DVDD 0 level_down
cdec dec 0 5f

.control
save v(csa_out) v(SH) v(VBL)
tran 1n 6u
linearize v(csa_out) v(SH) v(VBL)
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(csa_out) v(SH) v(VBL)
.endc
.end
