* scl_ls_r: SCL level shifter, Z = A, for the lower-level inputs of series-gated cells (S of scl_mux2,
* B of scl_xor2/scl_and2, CK of scl_dlatch/scl_dff). The buffer of scl_buf_r (book §2.4, Fig. 2.7)
* with its two loads hung from a common-mode resistor XCM instead of VDD: the whole tail current Iss
* flows through XCM, so both output levels sit R_CM Iss lower. XCM is twice the load's width (the
* load's current density) with its length sized on its own for R_CM Iss = level_shift_v of cells.yaml
* (src/sizing/sizer.cpp, the measured drop): tied to the loads (l_cm = 2 l_r) the shift grew with
* every step of the swing loop and the cell did not size hot (the former GAPS.md row G22). Its gain target is its own
* (cells.yaml av, with the measured reason). A is an upper-level input, Z a
* lower-level output (cells.yaml output_level); `ebcml design` inserts this cell (src/design/).
* Loads: rppd (bulk at VSS), R_D set by the length l_r at width w_r.
* Tail: sg13_lv_nmos driven by VBN; the testbench sets VBN for the wanted Iss.
* Parameters (metres): w_n/l_n/ng_n pair, w_r/l_r loads, w_cm/l_cm common-mode resistor, w_t/l_t/ng_t tail.
.subckt scl_ls_r A_P A_N Z_P Z_N VDD VSS VBN
+ w_n=7.732e-06 l_n=1.3e-07 ng_n=1 w_r=5e-07 l_r=2.8e-06 w_cm=1e-06 l_cm=5.567e-06 w_t=1.333e-05 l_t=2.6e-07
+ ng_t=1
XM1 Z_N A_P S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XM2 Z_P A_N S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XR1 VL Z_N VSS rppd w={w_r} l={l_r}
XR2 VL Z_P VSS rppd w={w_r} l={l_r}
XCM VDD VL VSS rppd w={w_cm} l={l_cm}
XT S VBN VSS VSS sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
.ends scl_ls_r
