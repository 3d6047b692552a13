* scl_buf_nm: SCL buffer (sg13_lv_nmos pair, rppd loads, sg13_lv_nmos tail driven by VBN), for the
* MOS path of the DC noise-margin sweeps of `ebcml nm` (book §2.4, eq. 2.47). Test case written for
* ErrorBoundCML (tests/cases); the inverter is this cell read with its outputs swapped.
* rppd loads 1 um wide: at Iss = 0.25 mA the current density stays far below 1.2 mA/um (spec §2.8).
* Parameters (metres): wpair/lpair/ngpair pair, lr loads, wt/lt/ngt tail. (A parameter named `ln`
* would clash with ngspice's ln() function and break the PSP instance expressions.)
.subckt scl_buf_nm A_P A_N Z_P Z_N VDD VSS VBN
+ wpair=40u lpair=0.13u ngpair=8 lr=6u wt=8u lt=0.26u ngt=4
XM1 Z_N A_P S VSS sg13_lv_nmos w={wpair} l={lpair} ng={ngpair}
XM2 Z_P A_N S VSS sg13_lv_nmos w={wpair} l={lpair} ng={ngpair}
XR1 VDD Z_N VSS rppd w=1u l={lr}
XR2 VDD Z_P VSS rppd w=1u l={lr}
XT S VBN VSS VSS sg13_lv_nmos w={wt} l={lt} ng={ngt}
.ends scl_buf_nm
