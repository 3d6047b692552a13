* The level shifter scl_ls_r against the buffer scl_buf_r it is built on, both driven with A = 1 at the
* upper levels (test case written for ErrorBoundCML, tests/unit/test_design.cpp): the shifter's two
* output levels must sit the level shift lower than the buffer's, and its swing must be the buffer's.
{{models}}
.include {{cells_dir}}/scl_buf_r.sp
.include {{cells_dir}}/scl_ls_r.sp
VSUP sup 0 {{vdd}}
VBB vbb 0 {{vbn_buf}}
VBL vbl 0 {{vbn_ls}}
VAP a_p 0 {{vdd}}
VAN a_n 0 '{{vdd}} - 0.3'
XB a_p a_n b_p b_n sup 0 vbb scl_buf_r
XL a_p a_n l_p l_n sup 0 vbl scl_ls_r
.control
op
let ebc_buf_hi = v(b_p)
let ebc_buf_lo = v(b_n)
let ebc_ls_hi = v(l_p)
let ebc_ls_lo = v(l_n)
print ebc_buf_hi ebc_buf_lo ebc_ls_hi ebc_ls_lo
.endc
.end
