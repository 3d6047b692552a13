* Planted fault (tests/cases/keep_going): no VBN port, which the catalog lists.
* scl_badports_r: SCL buffer with rppd loads (book §2.4, Fig. 2.7, with a physical resistor for R_D as
* the book's §2.4.5 discusses). Z = A, value = sign of v(X_P) - v(X_N).
* Loads: rppd (bulk at VSS); R_D set by the length l_r at width w_r.
* Tail: sg13_lv_nmos driven by VBN; the testbench sets VBN for the wanted Iss.
* Parameters (metres): w_n/l_n/ng_n pair, w_r/l_r loads, w_t/l_t/ng_t tail.
.subckt scl_badports_r A_P A_N Z_P Z_N VDD VSS
+ w_n=2.419e-05 l_n=1.3e-07 ng_n=12 w_r=5e-07 l_r=2.678e-06 w_t=1.333e-05 l_t=2.6e-07 ng_t=7
XM1 Z_N A_P S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XM2 Z_P A_N S VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
XR1 VDD Z_N VSS rppd w={w_r} l={l_r}
XR2 VDD Z_P VSS rppd w={w_r} l={l_r}
XT S VSS VSS VSS sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
.ends scl_badports_r
