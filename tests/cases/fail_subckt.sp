* Failure class: unknown subckt. X1 calls a cell that no file defines.
{{models}}
V1 a 0 1
X1 a 0 no_such_cell
.tran 1p 1n
.meas tran va max v(a)
.end
