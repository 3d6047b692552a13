* Failure class: singular matrix. Two ideal voltage sources in parallel.
V1 a 0 1
V2 a 0 2
R1 a 0 1k
.tran 1p 1n
.meas tran va max v(a)
.end
