* ErrorBoundCML sequential testbench: cell {{cell}}, data {{data}}, clock {{clock}} ({{kind}}).
* Clock pair {{ck_p}}/{{ck_n}} (single-ended: {{ck_n}} is a mid-level reference). Its logic value
* starts at L0 = {{ck_l0}}, goes to L1 at tc0 (a fast edge: the first capture), back to L0 at tr0
* (ramp trf) and to L1 again at tc1 (the edge under test, 20-80 % time tck: full ramp tck/0.6).
* A flip-flop captures on L0 -> L1 (L0 = 0); a latch transparent at 1 closes on 1 -> 0 (L0 = 1).
* Data pair {{d_p}}/{{d_n}}: logic da until tmid (fast edge), db until the edge under test centred
* at tc1 + toff (20-80 % time tdat), dc after it. All times are centres (50 % points) of the ramps.
* Every side of every output carries cl. The session alters the times and the data offset toff_ps.
{{models}}
.include {{netlist}}
.param tck=100p tdat=100p cl=1f toff_ps=0 da=0 db=0 dc=1
.param tc0=100p tr0=700p trf=20p tmid=400p tc1=2n tend=4n tstep=1p
.param tfast={{tfast}} tckf='tck/0.6' tdf='tdat/0.6' toff='toff_ps*1e-12'
{{supplies}}
{{statics}}
XDUT {{ports}} {{subckt}}
VCK_P {{ck_p}} 0 pwl(0 {{ck_p_l0}} {tc0-tfast/2} {{ck_p_l0}} {tc0+tfast/2} {{ck_p_l1}} {tr0-trf/2} {{ck_p_l1}} {tr0+trf/2} {{ck_p_l0}} {tc1-tckf/2} {{ck_p_l0}} {tc1+tckf/2} {{ck_p_l1}})
VCK_N {{ck_n}} 0 pwl(0 {{ck_n_l0}} {tc0-tfast/2} {{ck_n_l0}} {tc0+tfast/2} {{ck_n_l1}} {tr0-trf/2} {{ck_n_l1}} {tr0+trf/2} {{ck_n_l0}} {tc1-tckf/2} {{ck_n_l0}} {tc1+tckf/2} {{ck_n_l1}})
VD_P {{d_p}} 0 pwl(0 { {{d_p_v0}}+da*({{d_p_v1}}-{{d_p_v0}}) } {tmid-tfast/2} { {{d_p_v0}}+da*({{d_p_v1}}-{{d_p_v0}}) } {tmid+tfast/2} { {{d_p_v0}}+db*({{d_p_v1}}-{{d_p_v0}}) } {tc1+toff-tdf/2} { {{d_p_v0}}+db*({{d_p_v1}}-{{d_p_v0}}) } {tc1+toff+tdf/2} { {{d_p_v0}}+dc*({{d_p_v1}}-{{d_p_v0}}) })
VD_N {{d_n}} 0 pwl(0 { {{d_n_v0}}+da*({{d_n_v1}}-{{d_n_v0}}) } {tmid-tfast/2} { {{d_n_v0}}+da*({{d_n_v1}}-{{d_n_v0}}) } {tmid+tfast/2} { {{d_n_v0}}+db*({{d_n_v1}}-{{d_n_v0}}) } {tc1+toff-tdf/2} { {{d_n_v0}}+db*({{d_n_v1}}-{{d_n_v0}}) } {tc1+toff+tdf/2} { {{d_n_v0}}+dc*({{d_n_v1}}-{{d_n_v0}}) })
{{loads}}
{{references}}
