Knitag droop of the held baseline at VTH = 0

.include benches/channel_phased.spice

* frame timing and tester procedure constants
.param sync_first=507n probe_delay=10n sync_latency=3 tester_from=0.9u tester_to=2.3u
.csparam sync_first={sync_first} probe_delay={probe_delay} sync_latency={sync_latency}
.csparam tester_from={tester_from} tester_to={tester_to} logic_supply={dvdd}
.param vth=0 test_mode=1 peak_cycle=36 phase_first={sync_first} frame_period=4u

* anode charge: 2 pe in the TEST transient, then 0 pe, 0.35 pe and 5 pe
.param pe=0.144p amp={pe / 5n} lead=20n c0=2 q2=0.35 q3=5
.param t0={sync_first + lead} t2={t0 + 4u} t3={t2 + 4u}
iin IN 0 pwl(0 0
+ {t0} 0 {t0 + 1n} {c0 * amp} {t0 + 5n} {c0 * amp} {t0 + 6n} 0
+ {t2} 0 {t2 + 1n} {q2 * amp} {t2 + 5n} {q2 * amp} {t2 + 6n} 0
+ {t3} 0 {t3 + 1n} {q3 * amp} {t3 + 5n} {q3 * amp} {t3 + 6n} 0)

.control
save v(PROBE) v(xdut.xcore.az_top) v(xdut.hold_pk) v(xdut.az_track) v(xdut.cmp_strobe)

* tester procedure, then the frames at the code it found
tran 20n $&tester_to
.include benches/measure/normal_frames.control
alterparam c0 = 0
reset
tran 20n 10.5u

* change of the held baseline from its sample to the decision
let half = logic_supply / 2
let frame = 0
while frame < 3
  let frame_start = sync_first + 4u * frame
.include benches/measure/held.control
  meas tran decided_base find v(xdut.xcore.az_top) at=$&strobe_start
  let droop_mv = 1000 * abs(decided_base - held_base)
  print droop_mv
  let frame = frame + 1
end
.endc
.end
