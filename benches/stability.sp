Knitag stability: loop gain of every feedback amplifier by Tian's method

.include cells/shaper.spice

* 10 GOhm from every node to ground, for the AZ top plate that the integrating copy holds. Without it the
* operating point was singular, and with 1 TOhm it still failed with the schematic core at ff_hot.
.options rshunt=1e10

* supplies and references shared by the copies
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vtrack track 0 dc {dvdd}

* Each copy of the chain has one loop broken by a probe between out_LOOP and fb_LOOP.
* The probes are excited together, which is sound because the copies share only ideal supplies.

* preamplifier loop, loaded by the shaper
iref_csa 0 iref_csa 10u
riref_csa iref_csa 0 100meg
xbias_csa iref_csa vcm_csa vblref_csa ib1_csa ib2_csa ib3_csa ib4_csa ib5_csa ib6_csa ib7_csa ibq_csa AVDD 0 bias
cin_csa in_csa 0 10p
xcsa in_csa out_csa fb_csa vcm_csa ib1_csa AVDD 0 csa
vprobe_csa fb_csa out_csa dc 0 ac 1
iprobe_csa 0 out_csa dc 0 ac 0
xshaper_csa out_csa sh_csa vbl_csa vblref_csa ib2_csa ib3_csa ib4_csa ib5_csa AVDD 0 shaper
csh_csa sh_csa 0 4.3p
rcore_csa ib6_csa 0 100k
rprobe_csa ib7_csa 0 100k

* first Sallen-Key loop
* With its own loop open, a stage opamp would see the return through the last stage's gain
* resistor, VBL, the VBLREF filter and Rp at full open-loop gain, which in the closed
* channel is a return of about 5e-5. The pole-zero network of the Sallen-Key and last-stage
* copies therefore takes VBL from a buffer of its own, fed from a 1.0 V source and a
* 10 uA bias source, so the loop read is the stage's own.
iref_sk1 0 iref_sk1 10u
riref_sk1 iref_sk1 0 100meg
xbias_sk1 iref_sk1 vcm_sk1 vblref_sk1 ib1_sk1 ib2_sk1 ib3_sk1 ib4_sk1 ib5_sk1 ib6_sk1 ib7_sk1 ibq_sk1 AVDD 0 bias
xcsa_sk1 in_sk1 csa_sk1 csa_sk1 vcm_sk1 ib1_sk1 AVDD 0 csa
cin_sk1 in_sk1 0 10p
xpz_sk1 csa_sk1 pz_sk1 vblpz_sk1 0 pole_zero
vref2_sk1 vblref2_sk1 0 dc 1.0
ib8_sk1 0 ib8_sk1 10u
xbufpz_sk1 vblref2_sk1 vblpz_sk1 vblpz_sk1 ib8_sk1 AVDD 0 vbl_buffer
rcore_sk1 ib6_sk1 0 100k
xstage_sk1 pz_sk1 out_sk1 fb_sk1 ib2_sk1 AVDD 0 sk_stage1
vprobe_sk1 fb_sk1 out_sk1 dc 0 ac 1
iprobe_sk1 0 out_sk1 dc 0 ac 0
xnext_sk1 out_sk1 sk2_sk1 sk2_sk1 ib3_sk1 AVDD 0 sk_stage2
xlast_sk1 sk2_sk1 sh_sk1 sh_sk1 vbl_sk1 ib4_sk1 AVDD 0 gain_stage
xbuf_sk1 vblref_sk1 vbl_sk1 vbl_sk1 ib5_sk1 AVDD 0 vbl_buffer
csh_sk1 sh_sk1 0 4.3p
rprobe_sk1 ib7_sk1 0 100k

* second Sallen-Key loop
iref_sk2 0 iref_sk2 10u
riref_sk2 iref_sk2 0 100meg
xbias_sk2 iref_sk2 vcm_sk2 vblref_sk2 ib1_sk2 ib2_sk2 ib3_sk2 ib4_sk2 ib5_sk2 ib6_sk2 ib7_sk2 ibq_sk2 AVDD 0 bias
xcsa_sk2 in_sk2 csa_sk2 csa_sk2 vcm_sk2 ib1_sk2 AVDD 0 csa
cin_sk2 in_sk2 0 10p
xpz_sk2 csa_sk2 pz_sk2 vblpz_sk2 0 pole_zero
vref2_sk2 vblref2_sk2 0 dc 1.0
ib8_sk2 0 ib8_sk2 10u
xbufpz_sk2 vblref2_sk2 vblpz_sk2 vblpz_sk2 ib8_sk2 AVDD 0 vbl_buffer
rcore_sk2 ib6_sk2 0 100k
xfirst_sk2 pz_sk2 sk1_sk2 sk1_sk2 ib2_sk2 AVDD 0 sk_stage1
xstage_sk2 sk1_sk2 out_sk2 fb_sk2 ib3_sk2 AVDD 0 sk_stage2
vprobe_sk2 fb_sk2 out_sk2 dc 0 ac 1
iprobe_sk2 0 out_sk2 dc 0 ac 0
xlast_sk2 out_sk2 sh_sk2 sh_sk2 vbl_sk2 ib4_sk2 AVDD 0 gain_stage
xbuf_sk2 vblref_sk2 vbl_sk2 vbl_sk2 ib5_sk2 AVDD 0 vbl_buffer
csh_sk2 sh_sk2 0 4.3p
rprobe_sk2 ib7_sk2 0 100k

* last stage loop, loaded by the tracking holds and the comparator
iref_last 0 iref_last 10u
riref_last iref_last 0 100meg
xbias_last iref_last vcm_last vblref_last ib1_last ib2_last ib3_last ib4_last ib5_last ib6_last ib7_last ibq_last AVDD 0 bias
xcsa_last in_last csa_last csa_last vcm_last ib1_last AVDD 0 csa
cin_last in_last 0 10p
xpz_last csa_last pz_last vblpz_last 0 pole_zero
vref2_last vblref2_last 0 dc 1.0
ib8_last 0 ib8_last 10u
xbufpz_last vblref2_last vblpz_last vblpz_last ib8_last AVDD 0 vbl_buffer
xfirst_last pz_last sk1_last sk1_last ib2_last AVDD 0 sk_stage1
xsecond_last sk1_last sk2_last sk2_last ib3_last AVDD 0 sk_stage2
xstage_last sk2_last out_last fb_last vbl_last ib4_last AVDD 0 gain_stage
vprobe_last fb_last out_last dc 0 ac 1
iprobe_last 0 out_last dc 0 ac 0
xbuf_last vblref_last vbl_last vbl_last ib5_last AVDD 0 vbl_buffer
xcore_last out_last vth_last hold_last az_bot_last az_trk az_trkb pk_trk pk_trkb th_h th_hb stb stbb dec_last ib6_last AVDD 0 tag_core
vvth_last vth_last 0 dc 0
xprobe_last hold_last probe_off probe_offb probe_last probe_last ib7_last AVDD 0 probe_buffer
cprobe_last probe_last 0 10p
rtester_last probe_last 0 1meg
xup_az track az_trk az_trkb DVDD AVDD 0 level_up
xup_pk track pk_trk pk_trkb DVDD AVDD 0 level_up
xup_th 0 th_h th_hb DVDD AVDD 0 level_up
xup_stb 0 stb stbb DVDD AVDD 0 level_up
xup_off 0 probe_off probe_offb DVDD AVDD 0 level_up

* VBL buffer loop, loaded by Rp and the last stage's gain resistor
iref_vbl 0 iref_vbl 10u
riref_vbl iref_vbl 0 100meg
xbias_vbl iref_vbl vcm_vbl vblref_vbl ib1_vbl ib2_vbl ib3_vbl ib4_vbl ib5_vbl ib6_vbl ib7_vbl ibq_vbl AVDD 0 bias
xcsa_vbl in_vbl csa_vbl csa_vbl vcm_vbl ib1_vbl AVDD 0 csa
cin_vbl in_vbl 0 10p
xpz_vbl csa_vbl pz_vbl fb_vbl 0 pole_zero
xfirst_vbl pz_vbl sk1_vbl sk1_vbl ib2_vbl AVDD 0 sk_stage1
xsecond_vbl sk1_vbl sk2_vbl sk2_vbl ib3_vbl AVDD 0 sk_stage2
xlast_vbl sk2_vbl sh_vbl sh_vbl fb_vbl ib4_vbl AVDD 0 gain_stage
xstage_vbl vblref_vbl out_vbl fb_vbl ib5_vbl AVDD 0 vbl_buffer
vprobe_vbl fb_vbl out_vbl dc 0 ac 1
iprobe_vbl 0 out_vbl dc 0 ac 0
csh_vbl sh_vbl 0 4.3p
rcore_vbl ib6_vbl 0 100k
rprobe_vbl ib7_vbl 0 100k

* local loop of the VBL buffer's flipped follower, outer loop closed
* The copy places vbl_opamp itself, because vbl_buffer only ties D to DG, and the probe opens
* that tie at the gate of MN5 so that CM stays on the driving side.
iref_vbl_local 0 iref_vbl_local 10u
riref_vbl_local iref_vbl_local 0 100meg
xbias_vbl_local iref_vbl_local vcm_vbl_local vblref_vbl_local ib1_vbl_local ib2_vbl_local ib3_vbl_local ib4_vbl_local ib5_vbl_local ib6_vbl_local ib7_vbl_local ibq_vbl_local AVDD 0 bias
xcsa_vbl_local in_vbl_local csa_vbl_local csa_vbl_local vcm_vbl_local ib1_vbl_local AVDD 0 csa
cin_vbl_local in_vbl_local 0 10p
xpz_vbl_local csa_vbl_local pz_vbl_local vbl_vbl_local 0 pole_zero
xfirst_vbl_local pz_vbl_local sk1_vbl_local sk1_vbl_local ib2_vbl_local AVDD 0 sk_stage1
xsecond_vbl_local sk1_vbl_local sk2_vbl_local sk2_vbl_local ib3_vbl_local AVDD 0 sk_stage2
xlast_vbl_local sk2_vbl_local sh_vbl_local sh_vbl_local vbl_vbl_local ib4_vbl_local AVDD 0 gain_stage
xstage_vbl_local vblref_vbl_local vbl_vbl_local vbl_vbl_local out_vbl_local fb_vbl_local ib5_vbl_local AVDD 0 vbl_opamp
vprobe_vbl_local fb_vbl_local out_vbl_local dc 0 ac 1
iprobe_vbl_local 0 out_vbl_local dc 0 ac 0
csh_vbl_local sh_vbl_local 0 4.3p
rcore_vbl_local ib6_vbl_local 0 100k
rprobe_vbl_local ib7_vbl_local 0 100k

* probe buffer loop into the tester load
iref_probe 0 iref_probe 10u
riref_probe iref_probe 0 100meg
xbias_probe iref_probe vcm_probe vblref_probe ib1_probe ib2_probe ib3_probe ib4_probe ib5_probe ib6_probe ib7_probe ibq_probe AVDD 0 bias
vhold_probe hold_probe 0 dc 1.4
xup_probe track probe_on probe_onb DVDD AVDD 0 level_up
xstage_probe hold_probe probe_on probe_onb out_probe fb_probe ib7_probe AVDD 0 probe_buffer
vprobe_probe fb_probe out_probe dc 0 ac 1
iprobe_probe 0 out_probe dc 0 ac 0
cload_probe out_probe 0 10p
rbias_probe1 ib1_probe 0 100k
rbias_probe2 ib2_probe 0 100k
rbias_probe3 ib3_probe 0 50k
rbias_probe4 ib4_probe 0 100k
rbias_probe5 ib5_probe 0 100k
rbias_probe6 ib6_probe 0 100k

* whole channel in QTH mode with the bits low, for the three loops of qth_dac
* The AZ and reset phases come in at the logic level. th_sel and bot_ground stay low in QTH mode.
.subckt qth_channel INT INTFB SUM DUMP DUMPFB AZ_TRACK Q_RESET DVDD AVDD AVSS
iref AVSS iref 10u
riref iref AVSS 100meg
xbias iref vcm vblref ib_csa ib_sk1 ib_sk2 ib_last ib_vbl ib_core ib_probe ib_q AVDD AVSS bias
cin in AVSS 10p
xcsa in csa csa vcm ib_csa AVDD AVSS csa
xshaper csa sh vbl vblref ib_sk1 ib_sk2 ib_last ib_vbl AVDD AVSS shaper
xup_on DVDD on onb DVDD AVDD AVSS level_up
xup_off AVSS off offb DVDD AVDD AVSS level_up
xup_az AZ_TRACK az_trk az_trkb DVDD AVDD AVSS level_up
xup_rst Q_RESET rst rstb DVDD AVDD AVSS level_up
xcore sh vth hold az_bot az_trk az_trkb on onb off off off offb dec ib_core AVDD AVSS tag_core
vvth vth AVSS dc 0
xprobe hold off offb probe probe ib_probe AVDD AVSS probe_buffer
cprobe probe AVSS 10p
rtester probe AVSS 1meg
xdac off offb off offb off offb off offb off offb off offb rst rstb on onb ib_q vcm az_bot INT INTFB SUM
+ DUMP DUMPFB AVDD AVSS qth_dac
.ends qth_channel

* integrator in reset, a follower onto AZ_BOT while the AZ top plate tracks SH
xqreset out_qreset fb_qreset sum_qreset dump_qreset dump_qreset DVDD DVDD DVDD AVDD 0 qth_channel
vprobe_qreset fb_qreset out_qreset dc 0 ac 1
iprobe_qreset 0 out_qreset dc 0 ac 0

* integrator integrating at code 0, the AZ baseline held
* 100 MOhm across C_q gives the summing node its operating point. Its pole near 1 kHz lies far below the
* loop's crossing.
xqint out_qint fb_qint sum_qint dump_qint dump_qint 0 0 DVDD AVDD 0 qth_channel
rdc_qint fb_qint sum_qint 100meg
vprobe_qint fb_qint out_qint dc 0 ac 1
iprobe_qint 0 out_qint dc 0 ac 0

* dump buffer at code 0, which sinks every unit and leaves its second stage the least current
xqdump int_qdump int_qdump sum_qdump out_qdump fb_qdump DVDD DVDD DVDD AVDD 0 qth_channel
vprobe_qdump fb_qdump out_qdump dc 0 ac 1
iprobe_qdump 0 out_qdump dc 0 ac 0

.control
* voltage injection, then current injection
ac dec 40 1k 10g
alter vprobe_csa acmag=0
alter vprobe_sk1 acmag=0
alter vprobe_sk2 acmag=0
alter vprobe_last acmag=0
alter vprobe_vbl acmag=0
alter vprobe_vbl_local acmag=0
alter vprobe_probe acmag=0
alter vprobe_qreset acmag=0
alter vprobe_qint acmag=0
alter vprobe_qdump acmag=0
alter iprobe_csa acmag=1
alter iprobe_sk1 acmag=1
alter iprobe_sk2 acmag=1
alter iprobe_last acmag=1
alter iprobe_vbl acmag=1
alter iprobe_vbl_local acmag=1
alter iprobe_probe acmag=1
alter iprobe_qreset acmag=1
alter iprobe_qint acmag=1
alter iprobe_qdump acmag=1
ac dec 40 1k 10g

foreach loop csa sk1 sk2 last vbl vbl_local probe qreset qint qdump
.include benches/measure/loop_gain.control
end
.endc
.end
