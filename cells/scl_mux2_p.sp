* scl_mux2_p: SCL 2:1 multiplexer, Z = S ? B : A (book §6.4, Fig. 6.11: series gating,
* the select pair below the two data pairs). S is a lower-level input: it expects levels
* shifted down by Vls (cells.yaml), A and B upper-level ones.
* Loads: sg13_lv_pmos with the gate at VSS, in triode as R_D (book §2.4.1, eq. 2.38).
* Tail: sg13_lv_nmos driven by VBN; the testbench sets VBN for the wanted Iss.
* Value of a pin = sign of v(X_P) - v(X_N). Defaults: the sized nominal point (ebcml size).
.subckt scl_mux2_p A_P A_N B_P B_N S_P S_N Z_P Z_N VDD VSS VBN
+ w_n=2.651e-05 l_n=1.3e-07 ng_n=13 w_p=1.686e-06 l_p=1.3e-07 ng_p=1 w_t=1.333e-05 l_t=2.6e-07 ng_t=7
XMA1 Z_N A_P NA VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMA2 Z_P A_N NA VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMB1 Z_N B_P NB VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMB2 Z_P B_N NB VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMS1 NB S_P S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMS2 NA S_N S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XL1 Z_N VSS VDD VDD sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XL2 Z_P VSS VDD VDD sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XT S VBN VSS VSS sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
.ends scl_mux2_p
