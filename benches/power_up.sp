Knitag power-up: both supplies from 0 V, the datasheet's reset, then frames at 0.45 and 0.15 pe

.include cells/shaper.spice
.include cells/knitag.spice
.include benches/sequencer_cosim.spice

* supply order: logic_first = 1 ramps DVDD ahead of AVDD, 0 after it
.param supply_ramp=10u dvdd_leads={logic_first}
.param avdd_start={supply_ramp * dvdd_leads} dvdd_start={supply_ramp * (1 - dvdd_leads)}
vavdd avdd_source 0 pulse(0 {vdd} {avdd_start} {supply_ramp} {supply_ramp} 1 2)
ravdd avdd_source AVDD 0.5
cavdd AVDD 0 1n
vdvdd dvdd_source 0 pulse(0 {dvdd} {dvdd_start} {supply_ramp} {supply_ramp} 1 2)
rdvdd dvdd_source DVDD 0.5
cdvdd DVDD 0 1n

* 1 TOhm from every node to ground. While AVDD is up and DVDD is not, the latch node XP of each level shifter
* with a low input sits at about 1.4 V with both of its devices off, and as DVDD rose the run stopped with
* "timestep too small" at ss_cold with AVDD first; 1 pA at 1 V is far below any current the bench judges.
.options rshunt=1e12

* Breakpoints every 100 ns over the first 120 us
vpace pace 0 pulse(0 1 0 100n 100n 100n 300n 400)
rpace pace 0 1meg

* RST_N held low for the datasheet's 1.1 ms after AVDD reaches 3.0 V
.param reset_time=1.1m avdd_good={avdd_start + supply_ramp * 3.0 / vdd}
.param reset_release={avdd_good + reset_time}
vrst rst_source 0 pwl(0 0 {reset_release} 0 {reset_release + 1n} {dvdd})
rrst rst_source RST_N 50

* The tester drives no logic pin high while the supplies come up, and starts CLK and TEST 1 us
* ahead of the reset release. The sequencer is held in asynchronous reset until then, and CLK
* reaches nothing analog, so the 44,000 clock cycles of the reset are left out of the run.
.param clock_start={reset_release - 1u}
vclk clk_source 0 pulse(0 {dvdd} {clock_start} 1n 1n 11.5n 25n)
rclk clk_source CLK 50

* TEST rises with the clock, and the tester procedure releases it through vtest
vtest test_level 0 dc {dvdd}
vtest_start test_source test_level pulse({-dvdd} 0 {clock_start} 1n 1n 1 2)
rtest test_source TEST 50

* first SYNC as in the frames testbench, 307 ns after the reset release
.param sync_first={reset_release + 307n} sync_high=100n
vsync sync_source 0 pulse(0 {dvdd} {sync_first} 1n 1n {sync_high} 4u)
rsync sync_source SYNC 50

.include benches/delay_pins.spice
.include benches/qcode_pins.spice
.include benches/channel_pins.spice

* frame timing and tester procedure constants
.param probe_delay=10n sync_latency=3 tester_from={sync_first + 0.4u} tester_to={sync_first + 1.8u}
.param run_end={sync_first + 19.9u}
.csparam sync_first={sync_first} probe_delay={probe_delay} sync_latency={sync_latency}
.csparam tester_from={tester_from} tester_to={tester_to} logic_supply={dvdd} run_end={run_end}

* threshold at 0.3 pe, with the VTH scale fixed at typical
.param threshold_pe=0.3 vth={k_th * threshold_pe}

* anode charge: a 2 pe tester frame, then 0.45 0.15 0.45 0.15 pe
.param pe=0.144p amp={pe / 5n} lead=20n
.param q0=2 q1=0.45 q2=0.15 q3=0.45 q4=0.15
.param t0={sync_first + lead} t1={t0 + 4u} t2={t1 + 4u} t3={t2 + 4u} t4={t3 + 4u}
* Each pulse has a source of its own. A PWL source sets its next corner only when a step lands exactly
* on the last one, so one missed corner leaves every later pulse to coarse steps and loses charge.
iin0 IN 0 pulse(0 {q0 * amp} {t0} 1n 1n 4n 1)
iin1 IN 0 pulse(0 {q1 * amp} {t1} 1n 1n 4n 1)
iin2 IN 0 pulse(0 {q2 * amp} {t2} 1n 1n 4n 1)
iin3 IN 0 pulse(0 {q3 * amp} {t3} 1n 1n 4n 1)
iin4 IN 0 pulse(0 {q4 * amp} {t4} 1n 1n 4n 1)
.csparam q1={q1} q2={q2} q3={q3} q4={q4} threshold_pe={threshold_pe} pulse_lead={lead} sync_period=4u

.control
save v(HIT) v(PROBE) v(xdut.cmp_strobe) v(AVDD) v(DVDD) v(RST_N) v(xdut.vcm) v(xdut.vblref) v(xdut.vbl)
+ v(xdut.sh) v(xdut.csa_out) v(IN) v(xdut.xcore.az_top) v(xdut.hold_pk) v(xdut.az_track)

* Steps of up to 200 ns carry the quiet reset, and the pacing source keeps them under 40 ns through the
* supply ramps and the wake-up of the bias. With 200 ns steps alone, AVDD first at ff_hot stopped with
* "timestep too small" at 14.4 us as DVDD rose, and with 1 us steps the run lost the corners of the anode
* pulses, which the frame judgement reports.
stop when time > $&tester_to
tran 20n $&run_end 0 200n
.include benches/measure/tester.control
delete all
resume

* judge the first normal frames after the tester frame
compose charges values $&q1 $&q2 $&q3 $&q4
.include benches/measure/judge_frames.control
wrdata power_up.dat v(xdut.sh) v(xdut.csa_out) v(xdut.hold_pk) v(xdut.xcore.az_top) v(HIT)
+ v(xdut.cmp_strobe) v(xdut.vcm) v(xdut.vblref) v(xdut.vbl) v(IN) v(AVDD) v(DVDD)
.endc
.end
