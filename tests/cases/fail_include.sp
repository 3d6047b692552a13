* Failure class: missing include.
.include /nonexistent/ebcml/missing_cell.sp
V1 a 0 1
R1 a 0 1k
.tran 1p 1n
.meas tran va max v(a)
.end
