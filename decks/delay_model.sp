* Delay model of {{cell}} ({{form}}, fitted by `ebcml fit` to ngspice sweeps; book eq. 7.2 / 7.42),
* as an ideal delay element for playback against the transistor netlist: each side of the input
* pair appears at the output after td, through a matched lossless line. td is the calculator's delay
* at the point (src/fit/delay_calculator.h), the same number `ebcml predict` prints.
.subckt delay_model in_p in_n out_p out_n td=1e-12
T1 in_p 0 tp 0 Z0=50 TD={td}
RTP tp 0 50
T2 in_n 0 tn 0 Z0=50 TD={td}
RTN tn 0 50
EP out_p 0 tp 0 1
EN out_n 0 tn 0 1
.ends delay_model
