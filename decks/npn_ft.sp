* Transit frequency of one npn13G2 (book §1.2.4, Fig. 1.6; Kakani-Dai-Jaeger §3 bias their CML by
* the peak-f_T current): common emitter, the emitter fed by a DC current ie (its node held at AC
* ground by a large capacitor), base driven by a voltage source with ac 1, collector at a DC
* voltage vcb above the base (AC short). h21 = i_c/i_b with the collector shorted; f_T = f |h21|
* at a frequency well above the beta corner (f_T/beta_F) and below f_T, where |h21| falls 20 dB a
* decade. The operating point (internal V_BE, V_BC, I_C, I_B and VBIC's own small-signal
* capacitances) is printed beside it, to check the parameters read from the model file.
* Sweep columns: ie, vcb (altered).
{{models}}
.param ie=1m vcb=0 nx=1
.option noinit
VB b 0 dc 0 ac 1
VC c 0 dc {vcb}
IE e 0 dc {ie}
CE e 0 1
XQ c b e 0 npn13G2 Nx={nx}
