* scl_dff_p: SCL master-slave D flip-flop, rising-edge (two D latches of book §6.5 in
* series; the master is transparent while CK = 0, the slave while CK = 1). Q follows D at
* the rising edge of CK. CK is a lower-level input (shifted levels), D an upper-level one.
* Loads: sg13_lv_pmos with the gate at VSS, in triode as R_D (book §2.4.1, eq. 2.38).
* Tail: sg13_lv_nmos driven by VBN; the testbench sets VBN for the wanted Iss.
* Value of a pin = sign of v(X_P) - v(X_N). Defaults: the sized nominal point (ebcml size).
.subckt scl_dff_p D_P D_N CK_P CK_N Q_P Q_N VDD VSS VBN
+ w_n=2.618e-05 l_n=1.3e-07 ng_n=13 w_p=1.688e-06 l_p=1.3e-07 ng_p=1 w_t=1.333e-05 l_t=2.6e-07 ng_t=7
XMD1 M_N D_P NSM VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMD2 M_P D_N NSM VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMH1 M_N M_P NHM VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMH2 M_P M_N NHM VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMC1 NSM CK_N SM VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMC2 NHM CK_P SM VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XL1 M_N VSS VDD VDD sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XL2 M_P VSS VDD VDD sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XTM SM VBN VSS VSS sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
XSD1 Q_N M_P NSS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XSD2 Q_P M_N NSS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XSH1 Q_N Q_P NHS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XSH2 Q_P Q_N NHS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XSC1 NSS CK_P SS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XSC2 NHS CK_N SS VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XLS1 Q_N VSS VDD VDD sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XLS2 Q_P VSS VDD VDD sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XTS SS VBN VSS VSS sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
.ends scl_dff_p
