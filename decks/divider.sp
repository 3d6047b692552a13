* ErrorBoundCML divide-by-4 at {{corner}}: 2-bit Johnson counter of four {{subckt}} (src/divider/divider_netlist.h).
* l1 (CK = ckb) -> l2 (ck) -> l3 (ckb) -> l4 (ck) -> q4 with its pair swapped -> l1. The clock is one
* ideal differential source at the lower (CK) levels {{ck_lo}}..{{ck_hi}} V per side, 20-80 % transition
* tck; ckb is the same pair swapped. ck's 50 % crossings: rising at (k + 1/2) tper, falling at k tper.
* Wires: CW (per side, at the driver) and RW (to the load pins), as in the SPEF OpenSTA reads.
* .ic: the Johnson state q1 = 1, q2 = q3 = q4 = 0 with ck = 0 (l1, l3 transparent), which the
* transparent latches agree with, so the run starts from a legal state and not from the balanced
* (metastable) point a symmetric ring settles in at DC.
{{models}}
.include {{netlist}}
.param tper=1n tck={{tck}} tckf='tck/0.6'
VSUP sup 0 {{vdd}}
VBN vbn 0 {{vbn}}
VCK_P ck_p 0 PULSE({{ck_lo}} {{ck_hi}} {tper/2-tckf/2} {tckf} {tckf} {tper/2-tckf} {tper})
VCK_N ck_n 0 PULSE({{ck_hi}} {{ck_lo}} {tper/2-tckf/2} {tckf} {tckf} {tper/2-tckf} {tper})
{{instances}}
{{wires}}
.ic {{ic}}
