Knitag threshold: trip charge at a programmed 0.3 pe by bisection

.include benches/channel.spice

* frame timing and tester procedure constants
.param sync_first=507n sync_high=100n test_level={dvdd}
.param probe_delay=10n sync_latency=3 tester_from=0.9u tester_to=2.3u
.csparam sync_first={sync_first} probe_delay={probe_delay} sync_latency={sync_latency}
.csparam tester_from={tester_from} tester_to={tester_to} dvdd={dvdd}

* threshold at 0.3 pe, with the VTH scale fixed at typical
.param alpha_typical=0.952 threshold_pe=0.3 vth={0.2 / alpha_typical * threshold_pe}
.csparam threshold_pe={threshold_pe}

* anode charge: a 2 pe tester frame, then 5 pe frames between the measured ones
.param pe=0.144p amp={pe / 5n} lead=20n
.param t_test={sync_first + lead} t_big={t_test + 4u} t_measured={t_test + 8u}
.csparam amp={amp} t_measured={t_measured}
itest IN 0 pwl(0 0 {t_test} 0 {t_test + 1n} {2 * amp} {t_test + 5n} {2 * amp} {t_test + 6n} 0)
ibig IN 0 pulse(0 {5 * amp} {t_big} 1n 1n 4n 8u)
imeasured IN 0 pulse(0 {0.3 * amp} {t_measured} 1n 1n 4n 8u)

.control
save v(HIT) v(PROBE) v(xdut.hold_pk) v(xdut.xcore.az_top) v(xdut.vbl) v(xdut.az_track) v(xdut.cmp_strobe)
stop when time > $&tester_to
tran 2n 68.1u
.include benches/measure/tester.control
let half = dvdd / 2

* bisect the charge over 0.1 to 0.5 pe, one measured frame a step
let low = 0.1
let high = 0.5
let step = 0
while step < 8
  let charge = (low + high) / 2
  let level = charge * amp
  alter @imeasured[pulse] = [ 0 $&level $&t_measured 1n 1n 4n 8u ]
  let frame_start = sync_first + 8u * (step + 1)
  let decided_at = frame_start + 3.5u
  delete all
  stop when time > $&decided_at
  resume
  meas tran hit_level find v(HIT) at=$&decided_at
  if hit_level > half
    let high = charge
  else
    let low = charge
  end
  echo "step $&step charge $&charge pe: hit $&hit_level"
  let step = step + 1
end
delete all
resume
let error_pe = (low + high) / 2 - threshold_pe

* gain from the last 5 pe frame, baseline departure from the last measured frame
let frame_start = sync_first + 4u * 15
.include benches/measure/held.control
let gain_per_pe = held_amplitude / 5
let frame_start = sync_first + 4u * 16
.include benches/measure/held.control
meas tran vbl_level find v(xdut.vbl) at=$&baseline_time
let error_before_az_pe = error_pe - (held_base - vbl_level) / gain_per_pe
print error_pe error_before_az_pe gain_per_pe
.endc
.end
