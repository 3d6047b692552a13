* The gain limit of an SCL pair on this kit (report reports/static-levels.md): Av = gm R_D with
* gm = (gm/Id) Iss/2 and R_D = Vswing/(2 Iss) (eq. 2.44, 7.15), so Av = (gm/Id) Vswing/4 and the
* largest gain is (gm/Id)max Vswing/4. sg13_lv_nmos at minimum length, source 0.5 V above the bulk
* as in a switching pair, drain at 1.05 V; the gate swept from 0.2 V below the source (leakage
* floor, where gm/Id falls again) to VDD + 0.5 V. One finger, as the sizer lays out the pair.
* Sweep columns: w_n (altered); gm/Id levels g_a, g_b, g_c (vectors only).
{{models}}
.param w_n=1u
.option noinit
VSN sn 0 0.5
VDN dn 0 1.05
VGN gn 0 1.0
XN dn gn sn 0 sg13_lv_nmos w={w_n} l=0.13u
