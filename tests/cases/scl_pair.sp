* SCL differential pair on SG13G2: sg13_lv_nmos pair, rppd loads, NMOS tail source.
* Test case written for ErrorBoundCML (tests/cases): a known-good deck whose delay and swing are
* measured with .meas in batch mode.
{{models}}
.param iss_bias=0.55 cl=5f
VDD vdd 0 {{vdd}}
VB vb 0 {iss_bias}
XT tail vb 0 0 sg13_lv_nmos w=4u l=0.5u
XM1 outn inp tail 0 sg13_lv_nmos w=2u l=0.13u
XM2 outp inn tail 0 sg13_lv_nmos w=2u l=0.13u
XR1 vdd outn 0 rppd w=0.5e-6 l=2e-6
XR2 vdd outp 0 rppd w=0.5e-6 l=2e-6
C1 outn 0 {cl}
C2 outp 0 {cl}
VIP inp 0 pulse(0.85 1.15 100p 5p 5p 500p 1n)
VIN inn 0 pulse(1.15 0.85 100p 5p 5p 500p 1n)
* differential probes: the logic value is the sign of v(X_P) - v(X_N)
EDIN din 0 inp inn 1
EDOUT dout 0 outp outn 1
.tran 0.5p 1.1n
.meas tran tpd_rise trig v(din) val=0 rise=1 targ v(dout) val=0 rise=1
.meas tran vout_hi find v(outp) at=500p
.meas tran vout_lo find v(outn) at=500p
.meas tran swing param='vout_hi-vout_lo'
.end
