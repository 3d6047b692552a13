* scl_buf_p: SCL buffer with PMOS loads (book §2.4, Fig. 2.7; a buffer is the inverter with its
* outputs swapped). Z = A, the logical value of a pin being the sign of v(X_P) - v(X_N).
* Loads: sg13_lv_pmos with the gate at VSS, working in triode as R_D (book §2.4.1, eq. 2.38).
* Tail: sg13_lv_nmos driven by VBN; the testbench sets VBN for the wanted Iss.
* Parameters (metres): w_n/l_n/ng_n pair, w_p/l_p/ng_p loads, w_t/l_t/ng_t tail. Defaults: the sized
* nominal point of cells.yaml (ebcml size scl_buf_p).
.subckt scl_buf_p A_P A_N Z_P Z_N VDD VSS VBN
+ w_n=2.915e-05 l_n=1.3e-07 ng_n=15 w_p=1.686e-06 l_p=1.3e-07 ng_p=1 w_t=1.333e-05 l_t=2.6e-07 ng_t=7
XM1 Z_N A_P S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XM2 Z_P A_N S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XL1 Z_N VSS VDD VDD sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XL2 Z_P VSS VDD VDD sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XT S VBN VSS VSS sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
.ends scl_buf_p
