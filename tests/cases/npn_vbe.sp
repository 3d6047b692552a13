* npn13G2 (Nx = 1) V_BE against its collector current at V_CB = 0 and without self-heating
* (selft = 0: the device at the corner's temperature), for the forward transport the bipolar DC model
* reads from the card (kit::NpnParams::transport). Test case written for ErrorBoundCML (tests/cases).
{{models}}
VBE b 0 0.8
VCB c b 0
XQ c b 0 0 npn13G2 Nx=1 selft=0
.control
save all @q.xq.qnpn13g2[ic]
dc VBE 0.65 0.95 0.0002
let ic = @q.xq.qnpn13g2[ic]
meas dc vbe_25u find v(b) when ic=25e-6
meas dc vbe_100u find v(b) when ic=100e-6
meas dc vbe_250u find v(b) when ic=250e-6
meas dc vbe_500u find v(b) when ic=500e-6
meas dc vbe_750u find v(b) when ic=750e-6
meas dc vbe_1000u find v(b) when ic=1000e-6
quit
.endc
.end
