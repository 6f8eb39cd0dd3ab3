Knitag VCM and VBLREF low-pass time constants

.include benches/channel_phased.spice

* both holds tracking, no frame
.param vth=0 test_mode=1 peak_cycle=36 phase_first=1u frame_period=4u

.control
save v(xdut.vcm) v(xdut.vblref) v(xdut.xbias.vref)

* drive the reference branch through IREF and take each filter output against VREF
alter iref acmag = 1u
ac dec 100 10 100k
.include benches/measure/low_pass.control
.endc
.end
