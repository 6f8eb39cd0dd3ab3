Knitag qth_dac: threshold steps of the charge DAC and integrator into the AZ_BOT load

.include build/cells/bias.spice
.include build/cells/level_up.spice
.include build/cells/qth_dac.spice
.options sparse

* supplies through their package resistance, and an ammeter on each cell
vavdd avdd_source 0 {vdd}
ravdd avdd_source AVDD 0.5
cavdd AVDD 0 1n
vdac_supply AVDD AVDD_DAC 0
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source DVDD 0.5
cdvdd DVDD 0 1n
iref 0 IREF 10u
riref IREF 0 100meg

* Bias reference, with its copy into IQ and VCM as the integrator's reference
xbias IREF VCM VBLREF ib_csa ib_sk1 ib_sk2 ib_last ib_vbl ib_core ib_probe ib_q AVDD 0 bias
vcopy ib_q IQ 0
rcsa ib_csa 0 100k
rcore ib_core 0 100k

* Frame timing: cycle 0 of frame f at frame_first + f frame_period, reset open from cycle 1 to
* reset_cycle, bits from cycle 2 to cycle 18, strobe at strobe_cycle. The step must have settled by
* settle_cycle, 75 ns after the bits, and must not creep from creep_cycle on.
.param cycle=25n frame_first=1u frame_period=1.5u strobe_cycle=48 settle_cycle=21 creep_cycle=30 reset_cycle=50
.param threshold_gain=0.2 alpha=0.945 unit_pe=0.02 cq_typical=2p frames=5
.func tc(frame, count) {frame_first + frame * frame_period + count * cycle}
.csparam cycle={cycle} frame_first={frame_first} frame_period={frame_period} frames={frames}
.csparam strobe_cycle={strobe_cycle} settle_cycle={settle_cycle} creep_cycle={creep_cycle} cq_typical={cq_typical}
.csparam threshold_gain={threshold_gain} alpha={alpha} unit_pe={unit_pe} logic_supply={dvdd}

* codes 0, 5, 15, 50 and 63 in frames 0 to 4
vqb0 qb0_a 0 pwl(0 0 {tc(1,2)} 0 {tc(1,2)+1e-9} {dvdd} {tc(1,18)} {dvdd} {tc(1,18)+1e-9} 0 {tc(2,2)} 0 {tc(2,2)+1e-9} {dvdd} {tc(2,18)} {dvdd} {tc(2,18)+1e-9} 0 {tc(4,2)} 0 {tc(4,2)+1e-9} {dvdd} {tc(4,18)} {dvdd} {tc(4,18)+1e-9} 0)
vqb1 qb1_a 0 pwl(0 0 {tc(2,2)} 0 {tc(2,2)+1e-9} {dvdd} {tc(2,18)} {dvdd} {tc(2,18)+1e-9} 0 {tc(3,2)} 0 {tc(3,2)+1e-9} {dvdd} {tc(3,18)} {dvdd} {tc(3,18)+1e-9} 0 {tc(4,2)} 0 {tc(4,2)+1e-9} {dvdd} {tc(4,18)} {dvdd} {tc(4,18)+1e-9} 0)
vqb2 qb2_a 0 pwl(0 0 {tc(1,2)} 0 {tc(1,2)+1e-9} {dvdd} {tc(1,18)} {dvdd} {tc(1,18)+1e-9} 0 {tc(2,2)} 0 {tc(2,2)+1e-9} {dvdd} {tc(2,18)} {dvdd} {tc(2,18)+1e-9} 0 {tc(4,2)} 0 {tc(4,2)+1e-9} {dvdd} {tc(4,18)} {dvdd} {tc(4,18)+1e-9} 0)
vqb3 qb3_a 0 pwl(0 0 {tc(2,2)} 0 {tc(2,2)+1e-9} {dvdd} {tc(2,18)} {dvdd} {tc(2,18)+1e-9} 0 {tc(4,2)} 0 {tc(4,2)+1e-9} {dvdd} {tc(4,18)} {dvdd} {tc(4,18)+1e-9} 0)
vqb4 qb4_a 0 pwl(0 0 {tc(3,2)} 0 {tc(3,2)+1e-9} {dvdd} {tc(3,18)} {dvdd} {tc(3,18)+1e-9} 0 {tc(4,2)} 0 {tc(4,2)+1e-9} {dvdd} {tc(4,18)} {dvdd} {tc(4,18)+1e-9} 0)
vqb5 qb5_a 0 pwl(0 0 {tc(3,2)} 0 {tc(3,2)+1e-9} {dvdd} {tc(3,18)} {dvdd} {tc(3,18)+1e-9} 0 {tc(4,2)} 0 {tc(4,2)+1e-9} {dvdd} {tc(4,18)} {dvdd} {tc(4,18)+1e-9} 0)
vqrst qrst_a 0 pulse({dvdd} 0 {tc(0,1)} 1n 1n {(reset_cycle - 1) * cycle - 1n} {frame_period})
* QON falls after the last frame, for the current of the cell and its copy in VTH mode
vqon qon_a 0 pwl(0 {dvdd} 8.6u {dvdd} 8.601u 0)

* level shifters as in the channel
xup_b0 qb0_a qb0 qb0b DVDD AVDD 0 level_up
xup_b1 qb1_a qb1 qb1b DVDD AVDD 0 level_up
xup_b2 qb2_a qb2 qb2b DVDD AVDD 0 level_up
xup_b3 qb3_a qb3 qb3b DVDD AVDD 0 level_up
xup_b4 qb4_a qb4 qb4b DVDD AVDD 0 level_up
xup_b5 qb5_a qb5 qb5b DVDD AVDD 0 level_up
xup_rst qrst_a qrst qrstb DVDD AVDD 0 level_up
xup_on qon_a qon qonb DVDD AVDD 0 level_up

* the DAC into AZ_BOT: 1.33 pF of cap_cmim to a top plate with 0.12 pF and a comparator gate
xdac qb0 qb0b qb1 qb1b qb2 qb2b qb3 qb3b qb4 qb4b qb5 qb5b qrst qrstb qon qonb IQ VCM OUT int int sum dump dump
+ AVDD_DAC 0 qth_dac
xaz OUT AZ_TOP cap_cmim w=29.78u l=29.78u
caz_par AZ_TOP 0 0.12p
caz_gate AZ_TOP 0 5f
raz AZ_TOP 0 1T

* C_q of this corner, from a copy of its cap_cmim charged by 1 uA for 1 us
xcq_copy cq_copy 0 cap_cmim w=36.515u l=36.515u
icq_copy 0 cq_copy pwl(0 0 100n 0 101n 1u 1.1u 1u 1.101u 0)
rcq_copy cq_copy 0 1T

* absolute temperature, for kT/C
btemperature kelvin 0 v = temper + 273.15
rtemperature kelvin 0 1meg

.control
save v(OUT) v(VCM) v(cq_copy) v(kelvin) i(vdac_supply) i(vcopy)
tran 0.5n 9.6u 0 2n

* C_q against its typical value, and the supply of the cell with its copy
meas tran cq_before find v(cq_copy) at=50n
meas tran cq_after find v(cq_copy) at=1.2u
let cq = 1u * 1u / (cq_after - cq_before)
let cq_ratio = cq / cq_typical
meas tran kelvin find v(kelvin) at=0
let supply_from = frame_first + 3 * frame_period
let supply_to = supply_from + frame_period
meas tran dac_supply avg i(vdac_supply) from=$&supply_from to=$&supply_to
meas tran copy_supply avg i(vcopy) from=$&supply_from to=$&supply_to
let supply_ua = 1e6 * (dac_supply + copy_supply)
meas tran dac_off avg i(vdac_supply) from=9.2u to=9.6u
meas tran copy_off avg i(vcopy) from=9.2u to=9.6u
let off_current_ua = 1e6 * (dac_off + copy_off)
print cq_ratio supply_ua off_current_ua

* held step and flatness of each frame
let code = vector(5)
let code[1] = 5
let code[2] = 15
let code[3] = 50
let code[4] = 63
let step_mv = vector(5)
let flat_mv = vector(5)
let creep_mv = vector(5)
let vref_shift_uv = vector(5)
let frame = 0
while frame < frames
  let frame_zero = frame_first + frame * frame_period
.include benches/measure/qth_held.control
  let step_mv[frame] = 1000 * held_step
  let flat_mv[frame] = 1000 * held_flatness
  let creep_mv[frame] = 1000 * held_creep
  meas tran vref_base find v(VCM) at=$&base_time
  meas tran vref_strobe find v(VCM) at=$&strobe_time
  let vref_shift_uv[frame] = 1e6 * abs(vref_strobe - vref_base)
  let frame = frame + 1
end
let step_5_mv = step_mv[1]
let step_15_mv = step_mv[2]
let step_50_mv = step_mv[3]
let step_63_mv = step_mv[4]
let flat_worst_mv = vecmax(flat_mv)
let settle_pct = 100 * flat_worst_mv / step_63_mv
let creep_worst_mv = vecmax(creep_mv)
let vref_shift_worst_uv = vecmax(vref_shift_uv)
print step_5_mv step_15_mv step_50_mv step_63_mv settle_pct creep_worst_mv vref_shift_worst_uv
let unit_design_mv = 1000 * unit_pe * threshold_gain / alpha
let linearity_from = 15
.include benches/measure/qth_steps.control

* noise: reset kT/C on C_q, the amplifier over the time from cycle 1 to the strobe, and the
* shot noise of the code 63 current over the 16 cycles
let noise_window = (strobe_cycle - 1) * cycle
let source_time = 16 * cycle
let source_current = (step_63_mv - step_mv[0]) * 1e-3 * cq / source_time
* drop the save list, which leaves the noise analysis nothing to write
delete all
alter vavdd acmag=1
noise v(OUT) vavdd dec 50 1k 1g
.include benches/measure/qth_noise.control
.endc
.end
