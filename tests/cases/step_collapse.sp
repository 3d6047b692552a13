* A deck whose accepted steps collapse far below its .tran step (written for ErrorBoundCML tests): an
* LC tank ringing at 16 GHz, run for 1 us at a 1 ns step. ngspice resolves the ringing at ~2.8 ps a
* step (360340 timepoints, 360 per tmax, measured with ngspice 45), each far above its smallest step
* (1e-11 x tmax): nothing but the timepoint bound ends it early (decks/tran_bound.control).
L1 a 0 100p
C1 a 0 100f
R1 a 0 1meg
.ic v(a)=1
.tran 1n 1u uic
.meas tran va_max max v(a)
.end
