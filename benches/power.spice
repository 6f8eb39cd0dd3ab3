* Power testbench body, shared by both threshold modes

.include benches/channel.spice

* frame timing and tester procedure constants
.param sync_first=507n sync_high=100n sync_period=4u test_level={dvdd}
.param probe_delay=10n sync_latency=3 tester_from=0.9u tester_to=2.3u
.csparam sync_first={sync_first} probe_delay={probe_delay} sync_latency={sync_latency}
.csparam tester_from={tester_from} tester_to={tester_to} logic_supply={dvdd} analog_supply={vdd}
.param vth={k_th * 0.3}

* anode charge: a 2 pe tester frame, then 1 pe and 0 pe
.param pe=0.144p amp={pe / 5n} lead=20n
.param t0={sync_first + lead} t1={t0 + 4u}
iin IN 0 pwl(0 0
+ {t0} 0 {t0 + 1n} {2 * amp} {t0 + 5n} {2 * amp} {t0 + 6n} 0
+ {t1} 0 {t1 + 1n} {1 * amp} {t1 + 5n} {1 * amp} {t1 + 6n} 0)

.control
save i(vavdd) i(vdvdd) v(PROBE)
stop when time > $&tester_to
tran 20n 12.6u
.include benches/measure/tester.control
delete all
resume

* average each supply over two whole frames
let from_time = sync_first + 4u
let to_time = sync_first + 12u
meas tran avdd_current avg i(vavdd) from=$&from_time to=$&to_time
meas tran dvdd_current avg i(vdvdd) from=$&from_time to=$&to_time
let avdd_ua = -1e6 * avdd_current
let dvdd_ua = -1e6 * dvdd_current
let power_mw = 1e3 * (analog_supply * avdd_ua + logic_supply * dvdd_ua) * 1e-6
print avdd_ua dvdd_ua power_mw
.endc
