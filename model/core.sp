Knitag model block run: holds, threshold summing and comparator

* supplies and reference
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
iref 0 IREF 10u
riref IREF 0 100meg
xbias IREF VCM VBLREF ib_csa ib_sk1 ib_sk2 ib_last ib_vbl ib_core ib_probe ib_q AVDD 0 bias

* shaper output: the baseline, and a step between the holds of each searched frame
.param baseline=1.0 frame=2u first=0.5u cycle=25n peak_cycle=32
vbase sh_base 0 dc {baseline}
vstep sh_step sh_base pulse(0 0 {first + 300n} 10n 10n 690n {frame})
rsh sh_step SH 200

* VTH: 0 in the first frame, one pe in the second, the searched threshold after
.param vth_pe1=0.2116 vth_trip=0.0635
vvth vth_source 0 pwl(0 0 {first + frame - 300n} 0 {first + frame - 299n} {vth_pe1}
+ {first + 2 * frame - 300n} {vth_pe1} {first + 2 * frame - 299n} {vth_trip})
rvth vth_source VTH 200
cvth VTH 0 10p

* frame phases, as the sequencer gives them
vaz az_a 0 pulse({dvdd} 0 {first} 100p 100p {(peak_cycle + 6) * cycle - 100p} {frame})
vpk pk_a 0 pulse({dvdd} 0 {first + peak_cycle * cycle} 100p 100p {6 * cycle - 100p} {frame})
vth th_a 0 pulse(0 {dvdd} {first + cycle} 100p 100p {(peak_cycle + 4) * cycle - 100p} {frame})
vstb stb_a 0 pulse(0 {dvdd} {first + (peak_cycle + 2) * cycle} 100p 100p {3 * cycle - 100p} {frame})
xup_az az_a az_trk az_trkb DVDD AVDD 0 level_up
xup_pk pk_a pk_trk pk_trkb DVDD AVDD 0 level_up
xup_th th_a th_sel_h th_sel_hb DVDD AVDD 0 level_up
xup_stb stb_a stb stbb DVDD AVDD 0 level_up

* the core, with the probe buffer off on the peak hold and the decision shifted down
xcore SH VTH HOLD_PK az_bot az_trk az_trkb pk_trk pk_trkb th_sel_h th_sel_hb stb stbb dec_h ib_core AVDD 0 tag_core
xup_probe 0 probe_on probe_onb DVDD AVDD 0 level_up
xprobe HOLD_PK probe_on probe_onb PROBE PROBE ib_probe AVDD 0 probe_buffer
cprobe PROBE 0 10p
rprobe PROBE 0 1meg
xdown dec_h dec DVDD 0 level_down
cdec dec 0 5f

.csparam first={first} frame={frame} cycle={cycle} peak_cycle={peak_cycle} supply={vdd}

.control
save v(SH) v(xcore.az_top) v(HOLD_PK) v(VTH) v(dec_h)

* two frames with a steady shaper output, at VTH = 0 and at one pe
let hold = first + peak_cycle * cycle
let strobe = first + (peak_cycle + 2) * cycle
let first_stop = first + 2 * frame - 200n
stop when time > $&first_stop
tran 5n 24u
let step = 0
let rise = vector(2)
let vth_level = vector(2)
while step < 2
  let start = first + step * frame
  let before = start - 5n
  let held = start + 20n
  let summed = start + cycle + 30n
  let late = start + (peak_cycle + 2) * cycle - 2n
  let peak_before = start + peak_cycle * cycle - 5n
  let peak_held = start + peak_cycle * cycle + 20n
  meas tran sh_before find v(SH) at=$&before
  meas tran az_held find v(xcore.az_top) at=$&held
  meas tran az_summed find v(xcore.az_top) at=$&summed
  meas tran az_late find v(xcore.az_top) at=$&late
  meas tran sh_peak find v(SH) at=$&peak_before
  meas tran pk_held find v(HOLD_PK) at=$&peak_held
  meas tran pk_late find v(HOLD_PK) at=$&late
  meas tran vth_now find v(VTH) at=$&summed
  let rise[step] = az_summed - az_held
  let vth_level[step] = vth_now
  if step = 0
    let az_pedestal_v = az_held - sh_before
    let threshold_pedestal_v = az_summed - az_held
    let az_drift_v_s = (az_late - az_summed) / (late - summed)
    let pk_pedestal_v = pk_held - sh_peak
    let pk_drift_v_s = (pk_late - pk_held) / (late - peak_held)
  end
  let step = step + 1
end
let alpha = (rise[1] - rise[0]) / (vth_level[1] - vth_level[0])
print az_pedestal_v threshold_pedestal_v alpha az_drift_v_s pk_pedestal_v pk_drift_v_s

* bisect the step at the shaper output that trips the comparator at the searched threshold
let step_delay = first + 300n
let low = 0
let high = 0.2
let step = 0
while step < 10
  let level = (low + high) / 2
  let start = first + (step + 2) * frame
  alter @vstep[pulse] = [ 0 $&level $&step_delay 10n 10n 690n $&frame ]
  let decided = start + (peak_cycle + 4) * cycle
  delete all
  stop when time > $&decided
  resume
  meas tran decision find v(dec_h) at=$&decided
  if decision > supply / 2
    let high = level
  else
    let low = level
  end
  let step = step + 1
  let next = first + (step + 2) * frame - 200n
  delete all
  stop when time > $&next
  resume
end
let trip_step_v = (low + high) / 2
meas tran vth_trip_level find v(VTH) at=$&decided
let az_hold_to_strobe_s = (peak_cycle + 2) * cycle
let pk_hold_to_strobe_s = 2 * cycle
print trip_step_v vth_trip_level az_hold_to_strobe_s pk_hold_to_strobe_s
.endc
.end
