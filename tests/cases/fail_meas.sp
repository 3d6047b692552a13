* Failure class: measurement failed. The target level 2 V is never reached by a 1 V pulse.
V1 a 0 pulse(0 1 10p 10p 10p 100p 1n)
R1 a b 1k
C1 b 0 1f
.tran 1p 1n
.meas tran t_never trig v(a) val=0.5 rise=1 targ v(b) val=2 rise=1
.end
