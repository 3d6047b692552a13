* Bisection count probe for decks/pulse_width.control (written for ErrorBoundCML tests): an ideal
* source in place of a cell. Its output steps from 0 to 1 V over 1 ps at tp when the width w_ps under
* test is above zero and stays at 0 when it is zero, so the width 0 fails and every positive width
* passes: the bracket [0, w_pass] halves at every transient, and the transients a search takes are set
* by w_pass / res_ps alone.
.param w_ps=1 tp=100p tck=10p tend=200p tstep=1p
VQ q 0 PWL(0 0 {tp} 0 {tp + 1p} {w_ps > 0 ? 1 : 0})
RQ q 0 1k
VREF qref 0 0
