* scl_dlatch_p: SCL D latch, transparent while CK = 1, holding while CK = 0 (book §6.5,
* Fig. 6.17): CK steers Iss to the sampling pair (D) or to the cross-coupled hold pair.
* CK is a lower-level input (shifted levels), D an upper-level one.
* Loads: sg13_lv_pmos with the gate at VSS, in triode as R_D (book §2.4.1, eq. 2.38).
* Tail: sg13_lv_nmos driven by VBN; the testbench sets VBN for the wanted Iss.
* Value of a pin = sign of v(X_P) - v(X_N). Defaults: the sized nominal point (ebcml size).
.subckt scl_dlatch_p D_P D_N CK_P CK_N Q_P Q_N VDD VSS VBN
+ w_n=2.618e-05 l_n=1.3e-07 ng_n=13 w_p=1.688e-06 l_p=1.3e-07 ng_p=1 w_t=1.333e-05 l_t=2.6e-07 ng_t=7
XMD1 Q_N D_P NS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMD2 Q_P D_N NS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMH1 Q_N Q_P NH VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMH2 Q_P Q_N NH VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMC1 NS CK_P S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMC2 NH CK_N S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XL1 Q_N VSS VDD VDD sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XL2 Q_P VSS VDD VDD sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XT S VBN VSS VSS sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
.ends scl_dlatch_p
