Knitag droop of the held baseline at VTH = 0

.include benches/channel.spice

* frame timing and tester procedure constants
.param sync_first=507n sync_high=100n test_level={dvdd}
.param probe_delay=10n sync_latency=3 tester_from=0.9u tester_to=2.3u
.csparam sync_first={sync_first} probe_delay={probe_delay} sync_latency={sync_latency}
.csparam tester_from={tester_from} tester_to={tester_to} dvdd={dvdd}
.param vth=0

* anode charge: a 2 pe tester frame, then 0 pe and 5 pe
.param pe=0.144p amp={pe / 5n} lead=20n
.param t0={sync_first + lead} t2={t0 + 8u}
iin IN 0 pwl(0 0
+ {t0} 0 {t0 + 1n} {2 * amp} {t0 + 5n} {2 * amp} {t0 + 6n} 0
+ {t2} 0 {t2 + 1n} {5 * amp} {t2 + 5n} {5 * amp} {t2 + 6n} 0)

.control
save v(xdut.xcore.az_top) v(xdut.hold_pk) v(xdut.az_track) v(xdut.cmp_strobe) v(PROBE)
stop when time > $&tester_to
tran 2n 12.4u
.include benches/measure/tester.control
delete all
resume

* change of the held baseline from its sample to the decision
let half = dvdd / 2
let frame = 1
while frame < 3
  let frame_start = sync_first + 4u * frame
.include benches/measure/held.control
  meas tran decided_base find v(xdut.xcore.az_top) at=strobe_start
  let droop_mv = 1000 * abs(decided_base - held_base)
  print droop_mv
  let frame = frame + 1
end
.endc
.end
