Knitag linearity of the held peak and tail after 5 pe

.include benches/channel_phased.spice

* frame timing and tester procedure constants
.param sync_first=507n probe_delay=10n sync_latency=3 tester_from=0.9u tester_to=2.3u
.csparam sync_first={sync_first} probe_delay={probe_delay} sync_latency={sync_latency}
.csparam tester_from={tester_from} tester_to={tester_to} logic_supply={dvdd}
.param vth=0 test_mode=1 peak_cycle=36 phase_first={sync_first} frame_period=4u

* anode charge: 2 pe in the TEST transient, then 0 0 1 2 3 4 5 0 pe
.param pe=0.144p amp={pe / 5n} lead=20n c0=2
.param t0={sync_first + lead} t1={t0 + 4u} t2={t1 + 4u} t3={t2 + 4u} t4={t3 + 4u}
.param t5={t4 + 4u} t6={t5 + 4u} t7={t6 + 4u}
iin IN 0 pwl(0 0
+ {t0} 0 {t0 + 1n} {c0 * amp} {t0 + 5n} {c0 * amp} {t0 + 6n} 0
+ {t2} 0 {t2 + 1n} {1 * amp} {t2 + 5n} {1 * amp} {t2 + 6n} 0
+ {t3} 0 {t3 + 1n} {2 * amp} {t3 + 5n} {2 * amp} {t3 + 6n} 0
+ {t4} 0 {t4 + 1n} {3 * amp} {t4 + 5n} {3 * amp} {t4 + 6n} 0
+ {t5} 0 {t5 + 1n} {4 * amp} {t5 + 5n} {4 * amp} {t5 + 6n} 0
+ {t6} 0 {t6 + 1n} {5 * amp} {t6 + 5n} {5 * amp} {t6 + 6n} 0)

.control
save v(PROBE) v(xdut.sh) v(xdut.hold_pk) v(xdut.xcore.az_top) v(xdut.az_track) v(xdut.cmp_strobe)

* tester procedure, then the frames at the code it found
tran 20n $&tester_to
.include benches/measure/normal_frames.control
alterparam c0 = 0
reset
tran 20n 32u

* held amplitude of the frames at 0 to 5 pe
let half = logic_supply / 2
let amplitude = vector(6)
let charge = vector(6)
let step = 0
while step < 6
  let frame_start = sync_first + 4u * (step + 1)
.include benches/measure/held.control
  let amplitude[step] = held_amplitude
  let charge[step] = step
  if step = 0
    let settled_base = held_base
  end
  let step = step + 1
end
.include benches/measure/fit_inl.control

* tail of the 5 pe pulse at the next baseline sample and at the next peak
let frame_start = sync_first + 28u
.include benches/measure/held.control
let tail_pct = 100 * abs(held_base - settled_base) / amplitude[5]
let tail_pe = held_amplitude / slope
print tail_pct tail_pe
.endc
.end
