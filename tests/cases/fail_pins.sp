* Failure class: subckt pin count. X1 gives scl_buf_r (7 pins) only three nodes.
{{models}}
.include {{cells_dir}}/scl_buf_r.sp
V1 a 0 1
X1 a 0 0 scl_buf_r
.tran 1p 1n
.meas tran va max v(a)
.end
