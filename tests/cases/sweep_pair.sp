* Sweep base deck for the engine tests: SCL pair (sg13_lv_nmos, rppd loads, NMOS tail); the sweep
* session alters the tail bias and CL.
{{models}}
.param iss_bias=0.55 cl=5f
.option noinit
VDD vdd 0 1.2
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
