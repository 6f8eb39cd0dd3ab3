Knitag overload: 20, 50 and 100 pe frames, each followed by small frames

.include benches/channel.spice

* A looser tolerance, as in the threshold testbench: at tt it took 16% fewer iterations with the same
* decisions.
.options reltol=1e-3

* frame timing and tester procedure constants
.param sync_first=507n sync_high=100n sync_period=4u test_level={dvdd}
.param probe_delay=10n sync_latency=3 tester_from=0.9u tester_to=2.3u
.csparam sync_first={sync_first} probe_delay={probe_delay} sync_latency={sync_latency}
.csparam tester_from={tester_from} tester_to={tester_to} logic_supply={dvdd}

* threshold at 0.3 pe, with the VTH scale fixed at typical
.param threshold_pe=0.3 vth={k_th * threshold_pe}

* anode charge: a 2 pe tester frame, then each overload followed by 0.45 and 0.15 pe
* The last 100 pe frame is followed by 0.15 pe at once, because a slow recovery lifts the next frame
* and only a frame below the threshold shows it.
.param pe=0.144p amp={pe / 5n} lead=20n
.param q0=2 q1=20 q2=0.45 q3=0.15 q4=50 q5=0.45 q6=0.15 q7=100 q8=0.45 q9=0.15 q10=100 q11=0.15
.param t0={sync_first + lead} t1={t0 + 4u} t2={t1 + 4u} t3={t2 + 4u} t4={t3 + 4u}
.param t5={t4 + 4u} t6={t5 + 4u} t7={t6 + 4u} t8={t7 + 4u} t9={t8 + 4u} t10={t9 + 4u} t11={t10 + 4u}
* Each pulse has a source of its own. A PWL source sets its next corner only when a step lands exactly
* on the last one, so one missed corner leaves every later pulse to coarse steps and loses charge.
iin0 IN 0 pulse(0 {q0 * amp} {t0} 1n 1n 4n 1)
iin1 IN 0 pulse(0 {q1 * amp} {t1} 1n 1n 4n 1)
iin2 IN 0 pulse(0 {q2 * amp} {t2} 1n 1n 4n 1)
iin3 IN 0 pulse(0 {q3 * amp} {t3} 1n 1n 4n 1)
iin4 IN 0 pulse(0 {q4 * amp} {t4} 1n 1n 4n 1)
iin5 IN 0 pulse(0 {q5 * amp} {t5} 1n 1n 4n 1)
iin6 IN 0 pulse(0 {q6 * amp} {t6} 1n 1n 4n 1)
iin7 IN 0 pulse(0 {q7 * amp} {t7} 1n 1n 4n 1)
iin8 IN 0 pulse(0 {q8 * amp} {t8} 1n 1n 4n 1)
iin9 IN 0 pulse(0 {q9 * amp} {t9} 1n 1n 4n 1)
iin10 IN 0 pulse(0 {q10 * amp} {t10} 1n 1n 4n 1)
iin11 IN 0 pulse(0 {q11 * amp} {t11} 1n 1n 4n 1)
.csparam q1={q1} q2={q2} q3={q3} q4={q4} q5={q5} q6={q6} q7={q7} q8={q8} q9={q9} q10={q10} q11={q11}
.csparam threshold_pe={threshold_pe} pulse_lead={lead} sync_period={sync_period}

.control
save v(HIT) v(PROBE) v(xdut.sh) v(xdut.csa_out) v(xdut.hold_pk) v(xdut.xcore.az_top) v(xdut.az_track)
+ v(xdut.pk_track) v(xdut.cmp_strobe) v(xdut.vbl) v(xdut.vcm) v(xdut.xshaper.pz) v(xdut.xshaper.sk1)
+ v(xdut.xshaper.sk2) v(IN)
stop when time > $&tester_to
tran 20n 48.5u
.include benches/measure/tester.control
delete all
resume

* judge the overload frames and the small frames after them
compose charges values $&q1 $&q2 $&q3 $&q4 $&q5 $&q6 $&q7 $&q8 $&q9 $&q10 $&q11
.include benches/measure/judge_frames.control
wrdata overload.dat v(xdut.sh) v(xdut.csa_out) v(xdut.hold_pk) v(xdut.xcore.az_top) v(HIT) v(xdut.cmp_strobe)
+ v(xdut.vbl) v(xdut.vcm) v(xdut.xshaper.pz) v(xdut.xshaper.sk1) v(xdut.xshaper.sk2) v(IN)
.endc
.end
