Knitag pile-up: frames at the shortest SYNC period after 5, 20 and 100 pe

.include benches/channel.spice

* A looser tolerance, as in the threshold testbench: at tt it took 16% fewer iterations with the same
* decisions, and moved the reported shifts of the pile-up frames by at most 0.00001 pe.
.options reltol=1e-3

* frame timing and tester procedure constants
* The SYNC period is the re-arm cycle of the sequencer, 150 cycles of 25 ns.
.param sync_first=507n sync_high=100n sync_period=3.75u test_level={dvdd}
.param probe_delay=10n sync_latency=3 tester_from=0.9u tester_to=2.3u
.csparam sync_first={sync_first} probe_delay={probe_delay} sync_latency={sync_latency} sync_period={sync_period}
.csparam tester_from={tester_from} tester_to={tester_to} logic_supply={dvdd}

* threshold at 0.3 pe, with the VTH scale fixed at typical
.param threshold_pe=0.3 vth={k_th * threshold_pe}

* anode charge: a 2 pe tester frame, an empty frame, settled 0.36 and 0.45 pe frames, then
* 5 pe, 0.36, 5 pe, 0.25, 20 pe, 0.36, 20 pe, 0.25, 100 pe and 0.45 pe
* 0.36 pe is the frame just above the threshold, because the threshold itself sits 0.03 pe high at ss_cold.
.param pe=0.144p amp={pe / 5n} lead=20n
.param q0=2 q1=0 q2=0.36 q3=0.45 q4=5 q5=0.36 q6=5 q7=0.25 q8=20 q9=0.36 q10=20 q11=0.25 q12=100 q13=0.45
.param t0={sync_first + lead} t1={t0 + sync_period} t2={t1 + sync_period} t3={t2 + sync_period}
.param t4={t3 + sync_period} t5={t4 + sync_period} t6={t5 + sync_period} t7={t6 + sync_period}
.param t8={t7 + sync_period} t9={t8 + sync_period} t10={t9 + sync_period} t11={t10 + sync_period}
.param t12={t11 + sync_period} t13={t12 + sync_period}
.param run_end={sync_first + 14 * sync_period - 100n}
* Each pulse has a source of its own, so that every corner of every pulse gets a time step.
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
iin12 IN 0 pulse(0 {q12 * amp} {t12} 1n 1n 4n 1)
iin13 IN 0 pulse(0 {q13 * amp} {t13} 1n 1n 4n 1)
.csparam q1={q1} q2={q2} q3={q3} q4={q4} q5={q5} q6={q6} q7={q7} q8={q8} q9={q9} q10={q10} q11={q11}
.csparam q12={q12} q13={q13} threshold_pe={threshold_pe} pulse_lead={lead} run_end={run_end}

.control
save v(HIT) v(PROBE) v(xdut.sh) v(xdut.csa_out) v(xdut.hold_pk) v(xdut.xcore.az_top) v(xdut.az_track)
+ v(xdut.cmp_strobe)
stop when time > $&tester_to
tran 20n $&run_end
.include benches/measure/tester.control
delete all
resume

* judge every frame
compose charges values $&q1 $&q2 $&q3 $&q4 $&q5 $&q6 $&q7 $&q8 $&q9 $&q10 $&q11 $&q12 $&q13
.include benches/measure/judge_frames.control

* measure the shift of the frames after 5, 20 and 100 pe against settled frames of the same charge
let gain_start = sync_first + 4 * sync_period
let gain_charge = q4
let settled_start = sync_first + 2 * sync_period
let shifted_start = sync_first + 5 * sync_period
set shift_name = shift_after_5pe_pe
.include benches/measure/threshold_shift.control
let shifted_start = sync_first + 9 * sync_period
set shift_name = shift_after_20pe_pe
.include benches/measure/threshold_shift.control
let settled_start = sync_first + 3 * sync_period
let shifted_start = sync_first + 13 * sync_period
set shift_name = shift_after_100pe_pe
.include benches/measure/threshold_shift.control
wrdata pileup.dat v(xdut.sh) v(xdut.csa_out) v(xdut.hold_pk) v(xdut.xcore.az_top) v(HIT) v(xdut.cmp_strobe)
.endc
.end
