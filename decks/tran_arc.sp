* ErrorBoundCML timing arc: cell {{cell}}, {{related}} -> {{output}} (side inputs: {{state}}).
* The related pin is the pair {{in_p}}/{{in_n}} (a single-ended pin drives {{in_p}} and holds the
* reference {{in_n}} at mid-level). Its logic value rises at t1 and falls at t2: each side is a
* linear ramp whose 20-80 % time is tin, so the full ramp lasts tin/0.6 (the Liberty index_1 is a
* 20-80 % transition; a full-rail ramp of length tin would be 0.6x too steep).
* Every side of every output carries cl. The sweep session alters tin, cl and the time layout.
{{models}}
.include {{netlist}}
.param tin=100p cl=10f tset=1n t2=2n tstop=4n tstep=1p
.param t1={{t1}} tfull='tin/0.6'
{{supplies}}
{{statics}}
XDUT {{ports}} {{subckt}}
VIN_P {{in_p}} 0 pwl(0 {{in_p_v0}} {t1} {{in_p_v0}} {t1+tfull} {{in_p_v1}} {t2} {{in_p_v1}} {t2+tfull} {{in_p_v0}})
VIN_N {{in_n}} 0 pwl(0 {{in_n_v0}} {t1} {{in_n_v0}} {t1+tfull} {{in_n_v1}} {t2} {{in_n_v1}} {t2+tfull} {{in_n_v0}})
{{loads}}
{{references}}
