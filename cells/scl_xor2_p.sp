* scl_xor2_p: SCL XOR2, Z = A ^ B (book §6.4, Fig. 6.12: the second data pair
* cross-wired). B is a lower-level input (shifted levels), A an upper-level one.
* Loads: sg13_lv_pmos with the gate at VSS, in triode as R_D (book §2.4.1, eq. 2.38).
* Tail: sg13_lv_nmos driven by VBN; the testbench sets VBN for the wanted Iss.
* Value of a pin = sign of v(X_P) - v(X_N). Defaults: the sized nominal point (ebcml size).
.subckt scl_xor2_p A_P A_N B_P B_N Z_P Z_N VDD VSS VBN
+ w_n=2.665e-05 l_n=1.3e-07 ng_n=13 w_p=1.684e-06 l_p=1.3e-07 ng_p=1 w_t=1.333e-05 l_t=2.6e-07 ng_t=7
XMA1 Z_N A_P N0 VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMA2 Z_P A_N N0 VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMA3 Z_P A_P N1 VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMA4 Z_N A_N N1 VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMB1 N1 B_P S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMB2 N0 B_N S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XL1 Z_N VSS VDD VDD sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XL2 Z_P VSS VDD VDD sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XT S VBN VSS VSS sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
.ends scl_xor2_p
