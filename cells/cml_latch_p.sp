* cml_latch_p: npn13G2 CML D latch, transparent while CK = 1 (book §4.9, Fig. 4.18 topology:
* CK steers Iss to the sampling pair (D) or to the cross-coupled hold pair). Value of a pin =
* sign of v(X_P) - v(X_N); all pins at the same (collector) levels.
* CK level shift: emitter followers inside the cell move CK down one Vbe to the lower pair, so a
* latch output can drive CK directly; at VCC = 2.5 V this leaves the tail ~0.7 V (it saturates
* near VCC = 2.0 V).
* Loads: sg13_lv_pmos in triode with the gate at VBP = VCC - 1.2 V (set by the testbench, as a
* replica bias would), so |Vgs| stays at the lv device's 1.2 V.
* Tail: npn13G2 driven by VBN (the testbench sets VBN for the wanted Iss). The followers pull down
* through rppd resistors (w_e, l_e), not npn sources: a source under a follower would sit at
* VCC - Vbe ~ 1.65 V, past npn13G2's Vce_max = 1.6 V.
* Parameters: nx (emitters of the switching pairs), nx_t (tail), nx_e (followers).
.subckt cml_latch_p D_P D_N CK_P CK_N Q_P Q_N VCC VSS VBN VBP
+ nx=1 nx_t=1 nx_e=1 w_e=0.5u l_e=3.2u w_p=9.616e-06 l_p=1.3e-07 ng_p=5
XQE1 VCC CK_P CKS_P VSS npn13G2 Nx={nx_e}
XQE2 VCC CK_N CKS_N VSS npn13G2 Nx={nx_e}
XRE1 CKS_P VSS VSS rppd w={w_e} l={l_e}
XRE2 CKS_N VSS VSS rppd w={w_e} l={l_e}
XQC1 NS CKS_P S VSS npn13G2 Nx={nx}
XQC2 NH CKS_N S VSS npn13G2 Nx={nx}
XQD1 Q_N D_P NS VSS npn13G2 Nx={nx}
XQD2 Q_P D_N NS VSS npn13G2 Nx={nx}
XQH1 Q_N Q_P NH VSS npn13G2 Nx={nx}
XQH2 Q_P Q_N NH VSS npn13G2 Nx={nx}
XL1 Q_N VBP VCC VCC sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XL2 Q_P VBP VCC VCC sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
XQT S VBN VSS VSS npn13G2 Nx={nx_t}
.ends cml_latch_p
