* Failure class: timestep too small. An ideal comparator closes a loop around 1 fF: no time step
* resolves the switching event.
.param thr=0.5
B1 b 0 V = v(c) > thr ? 0 : 1
R1 b c 1
C1 c 0 1e-15
.ic v(c)=0
.tran 1p 3n
.meas tran vc_max max v(c)
.end
