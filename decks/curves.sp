* Device curves for sizing (book §7.3 inverted on measured devices, not on long-channel formulas):
*  - sg13_lv_nmos gm/Id versus drain current at width w_n, minimum length, source 0.5 V above the
*    bulk as in a switching pair (eq. 2.44 is gm*R_D, so the pair is sized on gm/Id);
*  - sg13_lv_pmos load current at |Vgs| = 1.2 V and |Vds| = Vswing/2 for (w_p, l_p) (book §2.4.1:
*    the load in triode, R_D = (Vswing/2)/I);
*  - rppd current at Vswing/2 for length l_r, width 0.5 um.
* Sweep columns: w_n, w_p, l_p, l_r (altered), vsw (altered).
{{models}}
.param w_n=1u w_p=0.15u l_p=0.13u l_r=1u vsw=0.6
.option noinit
VSN sn 0 0.5
VDN dn 0 1.05
VGN gn 0 1.0
XN dn gn sn 0 sg13_lv_nmos w={w_n} l=0.13u
VDD vdd 0 1.2
VPD dp 0 {1.2 - vsw/2}
XP dp 0 vdd vdd sg13_lv_pmos w={w_p} l={l_p}
VRD rd 0 {1.2 - vsw/2}
XR vdd rd 0 rppd w=0.5e-6 l={l_r}
