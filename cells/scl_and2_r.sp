* scl_and2_r: SCL AND2, Z = A & B (two-level series gate, book §2.5, Fig. 2.13). B is a lower-level
* input (shifted levels), A an upper-level one. B=0 sinks Iss from Z_P directly.
* Loads: rppd (bulk at VSS), R_D set by the length l_r at width w_r.
* Tail: sg13_lv_nmos driven by VBN; the testbench sets VBN for the wanted Iss.
* Value of a pin = sign of v(X_P) - v(X_N). Defaults: the sized nominal point (ebcml size).
.subckt scl_and2_r A_P A_N B_P B_N Z_P Z_N VDD VSS VBN
+ w_n=2.259e-05 l_n=1.3e-07 ng_n=11 w_r=5e-07 l_r=2.691e-06 w_t=1.333e-05 l_t=2.6e-07 ng_t=7
XMA1 Z_N A_P N1 VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMA2 Z_P A_N N1 VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMB1 N1 B_P S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XMB2 Z_P B_N S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XL1 VDD Z_N VSS rppd w={w_r} l={l_r}
XL2 VDD Z_P VSS rppd w={w_r} l={l_r}
XT S VBN VSS VSS sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
.ends scl_and2_r
