Knitag threshold: trip charge at a programmed 0.3 pe by bisection

.include benches/channel_phased.spice

* A looser tolerance halves the time points; the trip charge moved by 0.0016 pe against
* reltol=1e-4 at tt. The tighter truncation tolerance keeps the steps short
* across the strobe edge, which some mismatch samples otherwise crossed in one step or failed on.
.options reltol=1e-3 trtol=1

* frame timing and tester procedure constants
.param sync_first=507n probe_delay=10n sync_latency=3 tester_from=0.9u tester_to=2.3u
.csparam sync_first={sync_first} probe_delay={probe_delay} sync_latency={sync_latency}
.csparam tester_from={tester_from} tester_to={tester_to} logic_supply={dvdd}

* threshold at 0.3 pe, with the VTH scale fixed at typical
.param threshold_pe=0.3 vth={k_th * threshold_pe}
.csparam threshold_pe={threshold_pe}

* Every measured frame follows a 5 pe frame by 4 us. Only the measured frames hold and
* decide, because only the tail and the VBL disturbance of the 5 pe frame reach them.
.param test_mode=1 peak_cycle=36 phase_first={sync_first + 4u} frame_period=8u
.csparam peak_cycle={peak_cycle} phase_first={phase_first} frame_period={frame_period}

* anode: 2 pe in the TEST transient, then 5 pe frames and the measured frames between them
.param pe=0.144p amp={pe / 5n} test_charge=2 big_charge=0
.param t_first={sync_first + 20n} t_measured={t_first + 4u}
.csparam amp={amp} t_measured={t_measured}
ifirst IN 0 pulse(0 {(test_charge + big_charge) * amp} {t_first} 1n 1n 4n 8u)
imeasured IN 0 pulse(0 {0.3 * amp} {t_measured} 1n 1n 4n 8u)

.control
save v(PROBE) v(xdut.dec) v(xdut.hold_pk) v(xdut.xcore.az_top) v(xdut.vbl) v(xdut.az_track) v(xdut.cmp_strobe)

* tester procedure, then normal frames at the code it found
tran 20n $&tester_to
.include benches/measure/normal_frames.control
alterparam test_charge = 0
alterparam big_charge = 5
reset
let run_end = phase_first + 8u * 5 + 68.5n + (peak + 4) * 25n + 20n
stop when time > 0.1u
tran 20n $&run_end

* Bisect over 0.1 pe either side of the programmed charge, one measured frame a step (0.003 pe
* resolution). A trip outside that window reads 0.098 pe from its value, beyond the row's limit.
let low = threshold_pe - 0.1
let high = threshold_pe + 0.1
let bisection_steps = 6
.include benches/measure/bisect_charge.control
let error_pe = (low + high) / 2 - threshold_pe

* gain and baseline departure from the last measured frame
let half = logic_supply / 2
let frame_start = phase_first + 8u * 5
.include benches/measure/held.control
meas tran vbl_level find v(xdut.vbl) at=$&baseline_time
let gain_per_pe = held_amplitude / charge
let error_before_az_pe = error_pe - (held_base - vbl_level) / gain_per_pe
print error_pe error_before_az_pe gain_per_pe
.endc
.end
