* Failure class: unknown model. M1 names a model the kit does not have.
{{models}}
V1 a 0 1
M1 a a 0 0 no_such_nmos w=1u l=0.13u
.tran 1p 1n
.meas tran va max v(a)
.end
