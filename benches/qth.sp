Knitag charge threshold: trip charge in QTH mode by bisection

.include benches/channel_phased.spice

* A looser tolerance, as in the VTH threshold testbench. The truncation tolerance is left at its default,
* because with trtol=1 the strobe edge at ff_hot and code 50 stopped the run with "timestep too small", and a
* 5 ns step limit in its place doubled the run time.
.options reltol=1e-3
* 1 TOhm from every node to ground: without it, code 50 at ss_cold stopped with "timestep too small" at the
* strobe of the last frame (node AVDD named), after its six decisions, in the clean-clone run of commit 2c34e51;
* with it, or with gmin = 1e-11, the same run ends with the same trip. 1 pA at 1 V is far below what it judges.
.options rshunt=1e12

* frame timing and tester procedure constants
.param sync_first=507n probe_delay=10n sync_latency=3 tester_from=0.9u tester_to=2.3u
.csparam sync_first={sync_first} probe_delay={probe_delay} sync_latency={sync_latency}
.csparam tester_from={tester_from} tester_to={tester_to} logic_supply={dvdd}

* QTH mode at the code of the row; VTH is left at its 0.3 pe level and never reaches the plate
.param qmode=1 qcode={code} vth={k_th * 0.3}
.param threshold_pe={0.02 * code}
.csparam threshold_pe={threshold_pe}

* Every measured frame follows a 5 pe frame by 4 us, as in the VTH threshold testbench
.param test_mode=1 peak_cycle=36 phase_first={sync_first + 4u} frame_period=8u
.csparam peak_cycle={peak_cycle} phase_first={phase_first} frame_period={frame_period}

* anode: 2 pe in the TEST transient, then 5 pe frames and the measured frames between them
.param pe=0.144p amp={pe / 5n} test_charge=2 big_charge=0
.param t_first={sync_first + 20n} t_measured={t_first + 4u}
.csparam amp={amp} t_measured={t_measured}
ifirst IN 0 pulse(0 {(test_charge + big_charge) * amp} {t_first} 1n 1n 4n 8u)
imeasured IN 0 pulse(0 {threshold_pe * amp} {t_measured} 1n 1n 4n 8u)

.control
save v(PROBE) v(xdut.dec) v(xdut.hold_pk) v(xdut.xcore.az_top) v(xdut.az_bot) v(xdut.az_track)
+ v(xdut.cmp_strobe)

* tester procedure, then normal frames at the code it found
tran 20n $&tester_to
.include benches/measure/normal_frames.control
alterparam test_charge = 0
alterparam big_charge = 5
reset
let run_end = phase_first + 8u * 5 + 68.5n + (peak + 4) * 25n + 20n
stop when time > 0.1u
tran 20n $&run_end

* bisect over 0.1 pe either side of the programmed charge, one measured frame a step
let low = threshold_pe - 0.1
if low < 0
  let low = 0
end
let high = threshold_pe + 0.1
let bisection_steps = 6
.include benches/measure/bisect_charge.control
let trip_pe = (low + high) / 2
let error_pe = trip_pe - threshold_pe

* steps on both plates from before the baseline hold to the strobe, and gain, in the last measured frame
let half = logic_supply / 2
let frame_start = phase_first + 8u * 5
.include benches/measure/held.control
let tracked_time = hold_start - 5n
meas tran bottom_tracked find v(xdut.az_bot) at=$&tracked_time
meas tran top_tracked find v(xdut.xcore.az_top) at=$&tracked_time
meas tran bottom_decided find v(xdut.az_bot) at=$&strobe_start
meas tran top_decided find v(xdut.xcore.az_top) at=$&strobe_start
let bottom_step_mv = 1000 * (bottom_decided - bottom_tracked)
let top_step_mv = 1000 * (top_decided - top_tracked)
let gain_per_pe = held_amplitude / charge
print trip_pe error_pe bottom_step_mv top_step_mv gain_per_pe
.endc
.end
