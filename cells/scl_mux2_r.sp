* scl_mux2_r: SCL 2:1 multiplexer, Z = S ? B : A (book §6.4, Fig. 6.11: series gating,
* the select pair below the two data pairs). S is a lower-level input: it expects levels
* shifted down by Vls (cells.yaml), A and B upper-level ones.
* Loads: rppd (bulk at VSS), R_D set by the length l_r at width w_r.
* Tail: sg13_lv_nmos driven by VBN; the testbench sets VBN for the wanted Iss.
* Value of a pin = sign of v(X_P) - v(X_N). Defaults: the sized nominal point (ebcml size).
.subckt scl_mux2_r A_P A_N B_P B_N S_P S_N Z_P Z_N VDD VSS VBN
+ w_n=2.259e-05 l_n=1.3e-07 ng_n=11 w_r=5e-07 l_r=2.688e-06 w_t=1.333e-05 l_t=2.6e-07 ng_t=7
XMA1 Z_N A_P NA VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMA2 Z_P A_N NA VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMB1 Z_N B_P NB VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMB2 Z_P B_N NB VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMS1 NB S_P S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMS2 NA S_N S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XL1 VDD Z_N VSS rppd w={w_r} l={l_r}
XL2 VDD Z_P VSS rppd w={w_r} l={l_r}
XT S VBN VSS VSS sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
.ends scl_mux2_r
