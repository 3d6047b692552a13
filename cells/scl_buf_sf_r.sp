* scl_buf_sf_r: SCL buffer with source-follower output buffers (book §2.4.5, Fig. 2.10 and Fig. 6.8;
* delay eq. 7.42, §7.5). The followers shift the output common mode down by V_SHIFT
* (eq. 7.43); each carries I_SF set by VBS through its own tail.
* Loads: rppd (bulk at VSS), R_D set by the length l_r at width w_r.
* Tail: sg13_lv_nmos driven by VBN; the testbench sets VBN for the wanted Iss.
* Value of a pin = sign of v(X_P) - v(X_N). Defaults: the sized nominal point (ebcml size).
.subckt scl_buf_sf_r A_P A_N Z_P Z_N VDD VSS VBN VBS
+ w_n=2.791e-05 l_n=1.3e-07 ng_n=14 w_r=5e-07 l_r=3.253e-06 w_t=1.333e-05 l_t=2.6e-07 ng_t=7 w_sf=2.791e-05 l_sf=1.3e-07 ng_sf=14 w_ts=1.333e-05 l_ts=2.6e-07 ng_ts=7
XM1 X_N A_P S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XM2 X_P A_N S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XL1 VDD X_N VSS rppd w={w_r} l={l_r}
XL2 VDD X_P VSS rppd w={w_r} l={l_r}
XT S VBN VSS VSS sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
XF1 VDD X_P Z_P VSS sg13_lv_nmos w={w_sf} l={l_sf} ng={ng_sf}
XF2 VDD X_N Z_N VSS sg13_lv_nmos w={w_sf} l={l_sf} ng={ng_sf}
XTF1 Z_P VBS VSS VSS sg13_lv_nmos w={w_ts} l={l_ts} ng={ng_ts}
XTF2 Z_N VBS VSS VSS sg13_lv_nmos w={w_ts} l={l_ts} ng={ng_ts}
.ends scl_buf_sf_r
