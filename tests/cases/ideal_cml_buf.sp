* ideal_cml_buf: the book's ideal bipolar current switch as behavioural sources (book §2.2,
* eq. 2.1-2.4: i_C1 = I_SS/(1 + exp(-v_d/V_T)), i_C1 + i_C2 = I_SS; outputs v = VCC - R_C·i_C),
* with V_T = 25 mV fixed and I_SS = 1 mA, R_C = rc. Its transfer curves are eq. (2.5) and (2.21)
* exactly, so the slope -1 points found by decks/dc_transfer.sp can be checked against the closed
* form. The tail current drawn from VCC is 0.8 mA per volt on VBB (the bias search lands on 1.25 V).
* Test case written for ErrorBoundCML (tests/cases).
.subckt ideal_cml_buf A_P A_N Z_P Z_N VCC VSS VBB
+ rc=250
GT VCC VSS VBB VSS 0.8m
BZN Z_N VSS V = v(VCC, VSS) - {rc}*1m/(1 + exp(-v(A_P, A_N)/0.025))
BZP Z_P VSS V = v(VCC, VSS) - {rc}*1m/(1 + exp(v(A_P, A_N)/0.025))
.ends ideal_cml_buf
