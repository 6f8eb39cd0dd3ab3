Knitag model agreement: transistor frames at 1 and 5 pe

.include benches/channel.spice

* frame timing and tester procedure constants
.param sync_first=507n sync_high=100n sync_period=4u test_level={dvdd}
.param probe_delay=10n sync_latency=3 tester_from=0.9u tester_to=2.3u
.csparam sync_first={sync_first} probe_delay={probe_delay} sync_latency={sync_latency}
.csparam tester_from={tester_from} tester_to={tester_to} logic_supply={dvdd}

* threshold at 0.3 pe, with the VTH scale fixed at typical
.param threshold_pe=0.3 vth={k_th * threshold_pe}

* anode charge: a 2 pe tester frame, then 0, 1 and 5 pe
.param pe=0.144p amp={pe / 5n} lead=20n
.param q0=2 q1=0 q2=1 q3=5
.param t0={sync_first + lead} t1={t0 + 4u} t2={t1 + 4u} t3={t2 + 4u}
iin0 IN 0 pulse(0 {q0 * amp} {t0} 1n 1n 4n 1)
iin1 IN 0 pulse(0 {q1 * amp} {t1} 1n 1n 4n 1)
iin2 IN 0 pulse(0 {q2 * amp} {t2} 1n 1n 4n 1)
iin3 IN 0 pulse(0 {q3 * amp} {t3} 1n 1n 4n 1)

.control
save v(HIT) v(PROBE) v(xdut.sh) v(xdut.hold_pk) v(xdut.xcore.az_top) v(xdut.az_track) v(xdut.cmp_strobe)
stop when time > $&tester_to
tran 20n 15.4u
.include benches/measure/tester.control
delete all
resume

* held amplitude of the 1 pe and 5 pe frames, each from its own baseline
* Both measures are preset, because a failed meas keeps the value it had.
let half = logic_supply / 2
let frame_start = sync_first + 8u
let hold_start = -1
let strobe_start = -1
.include benches/measure/held.control
let hold_start_1pe = hold_start - frame_start
let strobe_start_1pe = strobe_start - frame_start
let held_base_1pe = held_base
let held_peak_1pe = held_peak
let frame_start = sync_first + 12u
let hold_start = -1
let strobe_start = -1
.include benches/measure/held.control
let hold_start_5pe = hold_start - frame_start
let strobe_start_5pe = strobe_start - frame_start
let held_base_5pe = held_base
let held_peak_5pe = held_peak
print hold_start_1pe strobe_start_1pe held_base_1pe held_peak_1pe
print hold_start_5pe strobe_start_5pe held_base_5pe held_peak_5pe
wrdata channel.dat v(xdut.sh)
.endc
.end
