Knitag test mode: probe pin against the shaper at 2 pe

.include benches/channel.spice

* frame timing and tester procedure constants
* The probe buffer is off until reset ends, so the test frame waits 2 us for PROBE to settle
* on its baseline.
.param sync_first=2507n sync_high=100n sync_period=4u test_level={dvdd}
.param probe_delay=10n sync_latency=3 tester_from={sync_first + 0.4u} tester_to={sync_first + 1.8u}
.csparam sync_first={sync_first} probe_delay={probe_delay} sync_latency={sync_latency}
.csparam tester_from={tester_from} tester_to={tester_to} logic_supply={dvdd}
.param vth={k_th * 0.3}

* anode charge: 2 pe in the test frame and in the following normal frame
.param pe=0.144p amp={pe / 5n} lead=20n
iin IN 0 pulse(0 {2 * amp} {sync_first + lead} 1n 1n 4n 4u)

.control
save v(PROBE) v(xdut.sh) v(xdut.pk_track) v(xdut.hold_pk) v(xdut.az_track)
stop when time > $&tester_to
tran 10n 8.4u

.include benches/measure/compare_probe.control
.include benches/measure/tester.control
delete all
resume

* time the peak hold of the next frame against the shaper peak
let half = logic_supply / 2
let frame_start = sync_first + 4u
let frame_end = frame_start + 2u
meas tran hold_at when v(xdut.pk_track)=$&half fall=1 from=$&frame_start
meas tran normal_top_at max_at v(xdut.sh) from=$&frame_start to=$&frame_end
let hold_time_error_ns = 1e9 * (hold_at - normal_top_at)
print delay_code hold_time_error_ns
.endc
.end
