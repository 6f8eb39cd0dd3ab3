Knitag model block run: probe buffer into the tester load

* supplies and reference
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
iref 0 IREF 10u
riref IREF 0 100meg
xbias IREF VCM VBLREF ib_csa ib_sk1 ib_sk2 ib_last ib_vbl ib_core ib_probe ib_q AVDD 0 bias

* peak hold node stepping by 0.2 V, buffer on
.param start=1u
vin in_source 0 pwl(0 1.0 {start} 1.0 {start + 1n} 1.2)
rin in_source HOLD_PK 200
chold HOLD_PK 0 2p
vprobe_en probe_a 0 dc {dvdd}
xup_probe probe_a probe_on probe_onb DVDD AVDD 0 level_up
xprobe HOLD_PK probe_on probe_onb PROBE PROBE ib_probe AVDD 0 probe_buffer
cprobe PROBE 0 10p
rprobe PROBE 0 1meg
.csparam start={start}

.control
save v(PROBE) v(HOLD_PK)
tran 0.1n 2u
meas tran probe_before find v(PROBE) at=$&start
meas tran probe_after find v(PROBE) at=1.9u
let level = probe_before + 0.632 * (probe_after - probe_before)
meas tran crossing when v(PROBE)=$&level rise=1 from=$&start
let probe_lag_s = crossing - start - 0.5n
print probe_lag_s
.endc
.end
