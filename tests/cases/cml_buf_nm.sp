* cml_buf_nm: npn13G2 CML buffer with rppd loads, for the DC noise-margin sweeps of `ebcml nm`
* (book §2.2, Fig. 2.1 with the current mirror replaced by one npn13G2 tail driven by a bias
* voltage). Test case written for ErrorBoundCML (tests/cases); the inverter is this cell read with
* its outputs swapped (Z_N falls when A_P rises).
* Loads: rppd 2 um wide (spec §2.8: at most 1.2 mA per um of width, so 1 mA is far inside),
* R_C ~ 300 ohm: R_C·I_SS ~ 0.3 V at 1 mA.
* Tail: npn13G2 with an rppd emitter resistor of ~490 ohm. Its ~0.5 V drop keeps the tail's VCE
* under the model's vce_max = 1.6 V and near BVCEO (1.4 V min, SG13G2 process spec rev 1.2 §3.1)
* even with an input 0.1 V above VCC at 125 C, the end of the single-ended sweep.
* Parameters: lr load length, lre emitter resistor length (metres); nx emitter count of the pair
* (its emitter and base resistances scale as 1/nx).
.subckt cml_buf_nm A_P A_N Z_P Z_N VCC VSS VBB
+ lr=2.1u lre=3.5u nx=1
XQ1 Z_N A_P E VSS npn13G2 Nx={nx}
XQ2 Z_P A_N E VSS npn13G2 Nx={nx}
XR1 VCC Z_N VSS rppd w=2u l={lr}
XR2 VCC Z_P VSS rppd w=2u l={lr}
XQT E VBB ET VSS npn13G2 Nx=1
XRE ET VSS VSS rppd w=2u l={lre}
.ends cml_buf_nm
