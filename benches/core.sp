Knitag core: trip step of the drawn tag_core at a programmed 0.3 pe

.include build/cells/bias.spice
.include build/cells/level_up.spice
.include build/cells/level_down.spice
.include build/cells/probe_buffer.spice

* supplies through their package resistance
vavdd avdd_source 0 {vdd}
ravdd avdd_source AVDD 0.5
cavdd AVDD 0 1n
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source DVDD 0.5
cdvdd DVDD 0 1n

* threshold at 0.3 pe through the pin fixture, and the bias reference
.include benches/vth_scale.spice
.param threshold_pe=0.3 vth={k_th * threshold_pe} gain_at_hold=0.2
.csparam threshold_pe={threshold_pe} gain_at_hold={gain_at_hold} logic_supply={dvdd}
vvth vth_source 0 dc {vth}
rvth vth_source VTH 200
cvth VTH 0 10p
iref 0 IREF 10u
riref IREF 0 100meg

* Shaper output at its baseline, stepped after the AZ hold. 2.4 kOhm is the last stage's
* closed-loop output impedance at 10 MHz at tt with both holds as its load.
.param sh_baseline=0.97 sh_source_resistance=2.4k step_cycle=4
.csparam sh_baseline={sh_baseline} step_cycle={step_cycle}
vsh sh_source 0 pulse({sh_baseline} {sh_baseline} 1 20n 20n 1n 2)
rsh sh_source SH {sh_source_resistance}

* Frame-table phases of benches/sequencer_phases.spice through the same kit buffers, one frame
* for each bisection step. The sources have 1 ns edges, because with 100 ps edges four of 48
* mismatch samples stopped with "timestep too small" at an edge.
.param peak_cycle=36 phase_first=1u frame_period=1.5u cycle=25n frame_zero={phase_first + 68.5n}
.param search_low=0.02 search_high=0.1 bisection_steps=8
.csparam peak_cycle={peak_cycle} phase_first={phase_first} frame_period={frame_period}
.csparam search_low={search_low} search_high={search_high} bisection_steps={bisection_steps}
vaz az_a 0 pulse({dvdd} 0 {frame_zero} 1n 1n {(peak_cycle + 6) * cycle - 1n} {frame_period})
vpk pk_a 0 pulse({dvdd} 0 {frame_zero + peak_cycle * cycle} 1n 1n {6 * cycle - 1n} {frame_period})
vth th_a 0 pulse(0 {dvdd} {frame_zero + cycle} 1n 1n {(peak_cycle + 4) * cycle - 1n} {frame_period})
vstb stb_a 0 pulse(0 {dvdd} {frame_zero + (peak_cycle + 2) * cycle} 1n 1n {3 * cycle - 1n} {frame_period})
xbuf_az az_track az_a DVDD 0 sg13g2_buf_1
xbuf_pk pk_track pk_a DVDD 0 sg13g2_buf_1
xbuf_th th_sel th_a DVDD 0 sg13g2_buf_1
xbuf_stb cmp_strobe stb_a DVDD 0 sg13g2_buf_1
xbuf_probe probe_en 0 DVDD 0 sg13g2_buf_1
cdec dec 0 5f

* the core between its bias, level shifters, the off probe buffer and the tester on PROBE
xbias IREF VCM VBLREF ib_csa ib_sk1 ib_sk2 ib_last ib_vbl ib_core ib_probe ib_q AVDD 0 bias
xcore SH VTH HOLD_PK az_bot az_trk az_trkb pk_trk pk_trkb th_sel_h th_sel_hb stb stbb dec_h ib_core AVDD 0
+ tag_core
xprobe HOLD_PK probe_on probe_onb PROBE PROBE ib_probe AVDD 0 probe_buffer
cprobe PROBE 0 10p
rprobe PROBE 0 1meg
xup_az az_track az_trk az_trkb DVDD AVDD 0 level_up
xup_pk pk_track pk_trk pk_trkb DVDD AVDD 0 level_up
xup_th th_sel th_sel_h th_sel_hb DVDD AVDD 0 level_up
xup_stb cmp_strobe stb stbb DVDD AVDD 0 level_up
xup_probe probe_en probe_on probe_onb DVDD AVDD 0 level_up
xdown dec_h dec DVDD 0 level_down

.control
save v(SH) v(VTH) v(HOLD_PK) v(dec) v(xcore.az_top) v(az_track) v(cmp_strobe)
let run_end = phase_first + frame_period * bisection_steps
stop when time > 0.1u

* Hold the step to 5 ns, so that no strobe edge is reached from a long step; one mismatch sample
* stopped there with "timestep too small" at 20 ns.
tran 20n $&run_end 0 5n
.include benches/measure/core_trip.control
.endc
.end
