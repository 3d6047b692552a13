* scl_dlatch_r: SCL D latch, transparent while CK = 1, holding while CK = 0 (book §6.5,
* Fig. 6.17): CK steers Iss to the sampling pair (D) or to the cross-coupled hold pair.
* CK is a lower-level input (shifted levels), D an upper-level one.
* Loads: rppd (bulk at VSS), R_D set by the length l_r at width w_r.
* Tail: sg13_lv_nmos driven by VBN; the testbench sets VBN for the wanted Iss.
* Value of a pin = sign of v(X_P) - v(X_N). Defaults: the sized nominal point (ebcml size).
.subckt scl_dlatch_r D_P D_N CK_P CK_N Q_P Q_N VDD VSS VBN
+ w_n=2.223e-05 l_n=1.3e-07 ng_n=11 w_r=5e-07 l_r=2.683e-06 w_t=1.333e-05 l_t=2.6e-07 ng_t=7
XMD1 Q_N D_P NS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMD2 Q_P D_N NS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMH1 Q_N Q_P NH VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMH2 Q_P Q_N NH VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMC1 NS CK_P S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMC2 NH CK_N S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XL1 VDD Q_N VSS rppd w={w_r} l={l_r}
XL2 VDD Q_P VSS rppd w={w_r} l={l_r}
XT S VBN VSS VSS sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
.ends scl_dlatch_r
