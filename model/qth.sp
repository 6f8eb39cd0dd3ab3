Knitag model block run: charge step of qth_dac into the AZ bottom plate

* supplies and reference
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
iref 0 IREF 10u
riref IREF 0 100meg
xbias IREF VCM VBLREF ib_csa ib_sk1 ib_sk2 ib_last ib_vbl ib_core ib_probe ib_q AVDD 0 bias

* a frame at code 0, then one at code 63: reset open from cycle 1, bits from cycle 2 to cycle 18
.param cycle=25n start=1u frame=2u strobe_cycle=48
vqb qb_a 0 pulse(0 {dvdd} {start + frame + 2 * cycle} 1n 1n {16 * cycle - 1n} 1)
vqrst qrst_a 0 pulse({dvdd} 0 {start + cycle} 1n 1n {(strobe_cycle + 4) * cycle} {frame})
vqon qon_a 0 dc {dvdd}
xup_b qb_a qb qbb DVDD AVDD 0 level_up
xup_rst qrst_a qrst qrstb DVDD AVDD 0 level_up
xup_on qon_a qon qonb DVDD AVDD 0 level_up
xdac qb qbb qb qbb qb qbb qb qbb qb qbb qb qbb qrst qrstb qon qonb ib_q VCM OUT int int sum dump dump AVDD 0
+ qth_dac

* AZ capacitor with its top-plate parasitics and the comparator gate
xaz OUT AZ_TOP cap_cmim w=29.78u l=29.78u
caz_par AZ_TOP 0 0.12p
caz_gate AZ_TOP 0 5f
raz AZ_TOP 0 1T

* C_q of this corner, from a copy of its cap_cmim charged by 1 uA for 1 us
xcq_copy cq_copy 0 cap_cmim w=36.515u l=36.515u
icq_copy 0 cq_copy pwl(0 0 100n 0 101n 1u 1.1u 1u 1.101u 0)
rcq_copy cq_copy 0 1T
.csparam cycle={cycle} start={start} frame={frame} strobe_cycle={strobe_cycle}

.control
save v(OUT) v(cq_copy)
tran 0.5n 4.5u 0 2n

* unit step less the reset's pedestal, C_q, and the unit current that gives that step in 16 cycles
meas tran cq_before find v(cq_copy) at=50n
meas tran cq_after find v(cq_copy) at=1.2u
let q_cap_f = 1u * 1u / (cq_after - cq_before)
let base_time = start + cycle / 2
let strobe_time = start + strobe_cycle * cycle
meas tran zero_base find v(OUT) at=$&base_time
meas tran zero_strobe find v(OUT) at=$&strobe_time
let base_time = base_time + frame
let strobe_time = strobe_time + frame
meas tran full_base find v(OUT) at=$&base_time
meas tran full_strobe find v(OUT) at=$&strobe_time
let q_unit_step_v = ((full_strobe - full_base) - (zero_strobe - zero_base)) / 63
let q_unit_a = q_unit_step_v * q_cap_f / (16 * cycle)
print q_cap_f q_unit_step_v q_unit_a
.endc
.end
