* ErrorBoundCML timing arc: cell {{cell}}, {{related}} -> {{output}} (side inputs: {{state}}).
* The related pin is the pair {{in_p}}/{{in_n}} (a single-ended pin drives {{in_p}} and holds the
* reference {{in_n}} at mid-level). Its logic value rises at t1 and falls at t2 (inv = 1: falls at t1
* and rises at t2, so that a run can start from either level's operating point): each side is a
* linear ramp whose 20-80 % time is tin, so the full ramp lasts tin/0.6 (the Liberty index_1 is a
* 20-80 % transition; a full-rail ramp of length tin would be 0.6x too steep).
* Every side of every output carries cl. The sweep session alters tin, cl and the time layout.
{{models}}
.include {{netlist}}
.param tin=100p cl=10f tset=1n t2=2n tstop=4n tstep=1p inv=0
.param t1={{t1}} tfull='tin/0.6'
.param va_p='{{in_p_v0}}+inv*({{in_p_v1}}-{{in_p_v0}})' vb_p='{{in_p_v1}}+inv*({{in_p_v0}}-{{in_p_v1}})'
.param va_n='{{in_n_v0}}+inv*({{in_n_v1}}-{{in_n_v0}})' vb_n='{{in_n_v1}}+inv*({{in_n_v0}}-{{in_n_v1}})'
{{supplies}}
{{statics}}
XDUT {{ports}} {{subckt}}
VIN_P {{in_p}} 0 pwl(0 {va_p} {t1} {va_p} {t1+tfull} {vb_p} {t2} {vb_p} {t2+tfull} {va_p})
VIN_N {{in_n}} 0 pwl(0 {va_n} {t1} {va_n} {t1+tfull} {vb_n} {t2} {vb_n} {t2+tfull} {va_n})
{{loads}}
{{references}}
