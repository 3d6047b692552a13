* scl_dff_r: SCL master-slave D flip-flop, rising-edge (two D latches of book §6.5 in
* series; the master is transparent while CK = 0, the slave while CK = 1). Q follows D at
* the rising edge of CK. CK is a lower-level input (shifted levels), D an upper-level one.
* Loads: rppd (bulk at VSS), R_D set by the length l_r at width w_r.
* Tail: sg13_lv_nmos driven by VBN; the testbench sets VBN for the wanted Iss.
* Value of a pin = sign of v(X_P) - v(X_N). Defaults: the sized nominal point (ebcml size).
.subckt scl_dff_r D_P D_N CK_P CK_N Q_P Q_N VDD VSS VBN
+ w_n=2.223e-05 l_n=1.3e-07 ng_n=11 w_r=5e-07 l_r=2.683e-06 w_t=1.333e-05 l_t=2.6e-07 ng_t=7
XMD1 M_N D_P NSM VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMD2 M_P D_N NSM VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMH1 M_N M_P NHM VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMH2 M_P M_N NHM VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMC1 NSM CK_N SM VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMC2 NHM CK_P SM VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XL1 VDD M_N VSS rppd w={w_r} l={l_r}
XL2 VDD M_P VSS rppd w={w_r} l={l_r}
XTM SM VBN VSS VSS sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
XSD1 Q_N M_P NSS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XSD2 Q_P M_N NSS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XSH1 Q_N Q_P NHS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XSH2 Q_P Q_N NHS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XSC1 NSS CK_P SS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XSC2 NHS CK_N SS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XLS1 VDD Q_N VSS rppd w={w_r} l={l_r}
XLS2 VDD Q_P VSS rppd w={w_r} l={l_r}
XTS SS VBN VSS VSS sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
.ends scl_dff_r
