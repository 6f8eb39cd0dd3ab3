Knitag input-referred noise at the shaper output

.include cells/shaper.spice

* supplies, reference and anode
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
iref 0 IREF 10u
riref IREF 0 100meg
cin IN 0 10p
.param pe=0.144p amp={pe / 5n} start=1u
iin IN 0 dc 0 ac 1 pwl(0 0 {start} 0 {start + 1n} {amp} {start + 5n} {amp} {start + 6n} 0)
vvth VTH 0 dc 0

* analog chain as in the channel, holds tracking
xbias IREF VCM VBLREF ib_csa ib_sk1 ib_sk2 ib_last ib_vbl ib_core ib_probe ib_q AVDD 0 bias
xcsa IN csa_out csa_out VCM ib_csa AVDD 0 csa
xshaper csa_out SH VBL VBLREF ib_sk1 ib_sk2 ib_last ib_vbl AVDD 0 shaper
xcore SH VTH HOLD_PK az_bot az_trk az_trkb pk_trk pk_trkb th_sel_h th_sel_hb stb stbb dec_h ib_core AVDD 0 tag_core
xprobe HOLD_PK probe_on probe_onb PROBE PROBE ib_probe AVDD 0 probe_buffer
cprobe PROBE 0 10p
rprobe PROBE 0 1meg

* static phases through the level shifters: both holds track
vtrack track 0 dc {dvdd}
xup_az track az_trk az_trkb DVDD AVDD 0 level_up
xup_pk track pk_trk pk_trkb DVDD AVDD 0 level_up
xup_th 0 th_sel_h th_sel_hb DVDD AVDD 0 level_up
xup_stb 0 stb stbb DVDD AVDD 0 level_up
xup_probe 0 probe_on probe_onb DVDD AVDD 0 level_up
xdown dec_h dec DVDD 0 level_down
cdec dec 0 5f

.options sparse

* circuit temperature, for kT/C
btemperature temperature 0 v = temper
rtemperature temperature 0 1meg
.csparam start={start}

.control
tran 1n 3.5u
meas tran temperature_c find v(temperature) at=0
meas tran shaper_base find v(SH) at=$&start
meas tran shaper_top max v(SH) from=$&start to=3.5u
let gain_v_per_pe = shaper_top - shaper_base

* output noise from 100 Hz to 1 GHz
noise v(SH) iin dec 20 100 1g
setplot noise2

* auto-zero sample: two samples of the output noise and kT/C of both holds
let boltzmann = 1.380649e-23
let hold_ktc = boltzmann * (tran1.temperature_c + 273.15) / 2p
let gain_v_per_pe = tran1.gain_v_per_pe
let shaper_noise_pe = onoise_total / gain_v_per_pe
let noise_pe = sqrt(2 * onoise_total^2 + 2 * hold_ktc) / gain_v_per_pe
let noise_electrons = noise_pe * 0.144p / 1.602176634e-19
print gain_v_per_pe shaper_noise_pe noise_pe noise_electrons
.endc
.end
