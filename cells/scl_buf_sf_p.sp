* scl_buf_sf_p: SCL buffer with source-follower output buffers (book §2.4.5, Fig. 2.10 and Fig. 6.8;
* delay eq. 7.42, §7.5). The followers shift the output common mode down by V_SHIFT
* (eq. 7.43); each carries I_SF set by VBS through its own tail.
* Loads: sg13_lv_pmos with the gate at VSS, in triode as R_D (book §2.4.1, eq. 2.38).
* Tail: sg13_lv_nmos driven by VBN; the testbench sets VBN for the wanted Iss.
* Value of a pin = sign of v(X_P) - v(X_N). Defaults: the sized nominal point (ebcml size).
.subckt scl_buf_sf_p A_P A_N Z_P Z_N VDD VSS VBN VBS
+ w_n=3.615e-05 l_n=1.3e-07 ng_n=18 w_p=1.505e-06 l_p=1.3e-07 ng_p=1 w_t=1.333e-05 l_t=2.6e-07 ng_t=7 w_sf=3.615e-05 l_sf=1.3e-07 ng_sf=18 w_ts=1.333e-05 l_ts=2.6e-07 ng_ts=7
XM1 X_N A_P S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XM2 X_P A_N S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XL1 X_N VSS VDD VDD sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XL2 X_P VSS VDD VDD sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XT S VBN VSS VSS sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
XF1 VDD X_P Z_P VSS sg13_lv_nmos w={w_sf} l={l_sf} ng={ng_sf}
XF2 VDD X_N Z_N VSS sg13_lv_nmos w={w_sf} l={l_sf} ng={ng_sf}
XTF1 Z_P VBS VSS VSS sg13_lv_nmos w={w_ts} l={l_ts} ng={ng_ts}
XTF2 Z_N VBS VSS VSS sg13_lv_nmos w={w_ts} l={l_ts} ng={ng_ts}
.ends scl_buf_sf_p
