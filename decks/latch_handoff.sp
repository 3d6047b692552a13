* ErrorBoundCML latch hand-off: three {{subckt}} in a row, A -> B -> C, as in the divider. A and C are
* transparent while ck = 0, B while ck = 1 (complementary clock pairs, lower levels {{ck_lo}}..{{ck_hi}} V,
* 20-80 % transition tck). ck rises at t1 (B passes A's old value), A's D turns to the new value at
* td (A closed), A opens at topen - w and closes at topen, the edge at which B opens: B then passes
* what A handed on during the w it was transparent. All clock times are 50 % crossings.
* Wires as in the divider: A->B cwa per side at A's output and rwa to B's D; B->C cwb and rwb.
* dir = 1: the new value is 1 (B's D rises), dir = 0: it falls.
{{models}}
.include {{netlist}}
.param w=1n dir=1 cwa=1f rwa=1 cwb=1f rwb=1
.param tck={{tck}} tckf='tck/0.6' t1={{t1}} td={{td}} topen={{topen}}
.param dlo={{d_lo}} dhi={{d_hi}} vnew='dlo+dir*(dhi-dlo)' vold='dhi-dir*(dhi-dlo)'
VSUP sup 0 {{vdd}}
VBN vbn 0 {{vbn}}
VCK_P ck_p 0 PWL(0 {{ck_lo}} {t1-tckf/2} {{ck_lo}} {t1+tckf/2} {{ck_hi}} {topen-w-tckf/2} {{ck_hi}} {topen-w+tckf/2} {{ck_lo}} {topen-tckf/2} {{ck_lo}} {topen+tckf/2} {{ck_hi}})
VCK_N ck_n 0 PWL(0 {{ck_hi}} {t1-tckf/2} {{ck_hi}} {t1+tckf/2} {{ck_lo}} {topen-w-tckf/2} {{ck_lo}} {topen-w+tckf/2} {{ck_hi}} {topen-tckf/2} {{ck_hi}} {topen+tckf/2} {{ck_lo}})
VDA_P da_p 0 PWL(0 {vold} {td} {vold} {td+20p} {vnew})
VDA_N da_n 0 PWL(0 {vnew} {td} {vnew} {td+20p} {vold})
XA da_p da_n ck_n ck_p a_p a_n sup 0 vbn {{subckt}}
CWA_P a_p 0 {cwa}
CWA_N a_n 0 {cwa}
RWA_P a_p al_p {rwa}
RWA_N a_n al_n {rwa}
XB al_p al_n ck_p ck_n b_p b_n sup 0 vbn {{subckt}}
CWB_P b_p 0 {cwb}
CWB_N b_n 0 {cwb}
RWB_P b_p bl_p {rwb}
RWB_N b_n bl_n {rwb}
XC bl_p bl_n ck_n ck_p c_p c_n sup 0 vbn {{subckt}}
