* Knitag shaper

* pole-zero CR high-pass
.subckt pole_zero IN PZ VBL AVSS
XCPZ IN PZ cap_cmim w=36.51u l=36.51u m=1 $ 2.00 p, Rpz Cpz = 1.49 us matches the CSA decay with its real load
XRPZ IN PZ AVSS rppd w=0.5u l=1468.79u m=1 b=0 $ 745.7 k, cancels the CSA pole with Cpz
XRP PZ VBL AVSS rppd w=1.0u l=425.03u m=1 b=0 $ 109.5 k, (Rp || Rpz) Cpz = 191 ns, 2% under the fit to offset the slower rise of the 40 uA CSA
.ends pole_zero

* first Sallen-Key biquad, low Q pair
.subckt sk_stage1 IN OUT FB IB AVDD AVSS
XR1 IN A AVSS rppd w=1.0u l=57.80u m=1 b=0 $ 14.9 k, fitted with R2 to place the low-Q pair, also loads PZ (included in the fit)
XR2 A B AVSS rppd w=1.0u l=99.20u m=1 b=0 $ 25.5 k, fitted to place the pair
XC1 A FB cap_cmim w=78.59u l=78.59u m=1 $ 9.26 p, positive feedback cap, fitted, C1/C2 above 4Q^2
XC2 B AVSS cap_cmim w=44.72u l=44.72u m=1 $ 3.00 p, fixed, sets the impedance level and so the resistor noise
XOP B FB OUT IB AVDD AVSS opamp
.ends sk_stage1

* second Sallen-Key biquad, high Q pair
.subckt sk_stage2 IN OUT FB IB AVDD AVSS
XR1 IN A AVSS rppd w=1.0u l=78.52u m=1 b=0 $ 20.2 k, fitted to place the high-Q pair
XR2 A B AVSS rppd w=1.0u l=75.73u m=1 b=0 $ 19.5 k, fitted to place the high-Q pair
XC1 A FB cap_cmim w=94.16u l=94.16u m=1 $ 13.30 p, positive feedback cap, fitted, C1/C2 above 4Q^2
XC2 B AVSS cap_cmim w=63.25u l=63.25u m=1 $ 6.00 p, fixed, sets the impedance level and so the resistor noise
XOP B FB OUT IB AVDD AVSS opamp
.ends sk_stage2

* real pole and gain
* The real pole is the closed-loop pole of the opamp (GBW over the noise gain), so
* the Miller capacitor of the opamp is part of the pole placement.
.subckt gain_stage IN OUT FB VBL IB AVDD AVSS
XOP IN M OUT IB AVDD AVSS opamp
XRF FB M AVSS rppd w=1.0u l=2071.50u m=1 b=0 $ 533.6 k, gain 1 + RF/RG, trimmed for 200 mV/pe at tt with the 40 uA CSA tail
XRG M VBL AVSS rppd w=1.0u l=232.92u m=1 b=0 $ 60.0 k, keeps the signal current into VBL under 1.7 uA
.ends gain_stage

* VBL buffer
.subckt vbl_buffer IN OUT FB IB AVDD AVSS
XOP IN FB OUT D D IB AVDD AVSS vbl_opamp
.ends vbl_buffer

.subckt shaper IN OUT VBL VBLREF IB_SK1 IB_SK2 IB_LAST IB_VBL AVDD AVSS

* pole-zero network
XPZ IN PZ VBL AVSS pole_zero

* filter chain
XSK1 PZ SK1 SK1 IB_SK1 AVDD AVSS sk_stage1
XSK2 SK1 SK2 SK2 IB_SK2 AVDD AVSS sk_stage2
XLAST SK2 OUT OUT VBL IB_LAST AVDD AVSS gain_stage

* baseline reference
XBUF VBLREF VBL VBL IB_VBL AVDD AVSS vbl_buffer

* estimated wire load
Cw_PZ PZ AVSS 20f
Cw_SK1 SK1 AVSS 30f
Cw_SK2 SK2 AVSS 30f
Cw_OUT OUT AVSS 60f
Cw_VBL VBL AVSS 60f
.ends shaper
