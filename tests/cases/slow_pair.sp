* A deck that runs far longer than a second (20 us of a 1 GHz SCL pair at 0.01 ps steps), for
* --timeout. Test case written for ErrorBoundCML (tests/cases).
{{models}}
VDD vdd 0 {{vdd}}
VB vb 0 0.55
XT tail vb 0 0 sg13_lv_nmos w=4u l=0.5u
XM1 outn inp tail 0 sg13_lv_nmos w=2u l=0.13u
XM2 outp inn tail 0 sg13_lv_nmos w=2u l=0.13u
XR1 vdd outn 0 rppd w=0.5e-6 l=2e-6
XR2 vdd outp 0 rppd w=0.5e-6 l=2e-6
VIP inp 0 pulse(0.85 1.15 100p 5p 5p 500p 1n)
VIN inn 0 pulse(1.15 0.85 100p 5p 5p 500p 1n)
.tran 0.01p 20u
.meas tran vmax max v(outp)
.end
