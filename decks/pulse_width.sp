* ErrorBoundCML minimum pulse width of {{cell}}'s clock {{clock}} ({{kind}}): the clock pair
* {{ck_p}}/{{ck_n}} takes the logic levels c0 (from 0), c1 (from tc0), c2 (from tr0), c3 during the pulse
* under test (centre of its first edge tp) and c4 after it (centre tp + w, w = p_w_ps); every edge of the
* pulse ramps in tck (20-80 %: full ramp tck/0.6), the others are fast. The data {{data}} holds the
* old value until tmid and the new one after it, so that the pulse under test is the one that must
* move the output to the new value. Every side of every output carries cl.
{{models}}
.include {{netlist}}
.param tck=100p cl=1f w_ps=100 tc0=100p tr0=700p tmid=1n tp=2n tend=4n tstep=1p
.param c0=0 c1=1 c2=0 c3=1 c4=0
.param tfast={{tfast}} tckf='tck/0.6' w='w_ps*1e-12'
{{supplies}}
{{statics}}
XDUT {{ports}} {{subckt}}
VCK_P {{ck_p}} 0 pwl(0 { {{ck_p_v0}}+c0*({{ck_p_v1}}-{{ck_p_v0}}) } {tc0-tfast/2} { {{ck_p_v0}}+c0*({{ck_p_v1}}-{{ck_p_v0}}) } {tc0+tfast/2} { {{ck_p_v0}}+c1*({{ck_p_v1}}-{{ck_p_v0}}) } {tr0-tfast/2} { {{ck_p_v0}}+c1*({{ck_p_v1}}-{{ck_p_v0}}) } {tr0+tfast/2} { {{ck_p_v0}}+c2*({{ck_p_v1}}-{{ck_p_v0}}) } {tp-tckf/2} { {{ck_p_v0}}+c2*({{ck_p_v1}}-{{ck_p_v0}}) } {tp+tckf/2} { {{ck_p_v0}}+c3*({{ck_p_v1}}-{{ck_p_v0}}) } {tp+w-tckf/2} { {{ck_p_v0}}+c3*({{ck_p_v1}}-{{ck_p_v0}}) } {tp+w+tckf/2} { {{ck_p_v0}}+c4*({{ck_p_v1}}-{{ck_p_v0}})})
VCK_N {{ck_n}} 0 pwl(0 { {{ck_n_v0}}+c0*({{ck_n_v1}}-{{ck_n_v0}}) } {tc0-tfast/2} { {{ck_n_v0}}+c0*({{ck_n_v1}}-{{ck_n_v0}}) } {tc0+tfast/2} { {{ck_n_v0}}+c1*({{ck_n_v1}}-{{ck_n_v0}}) } {tr0-tfast/2} { {{ck_n_v0}}+c1*({{ck_n_v1}}-{{ck_n_v0}}) } {tr0+tfast/2} { {{ck_n_v0}}+c2*({{ck_n_v1}}-{{ck_n_v0}}) } {tp-tckf/2} { {{ck_n_v0}}+c2*({{ck_n_v1}}-{{ck_n_v0}}) } {tp+tckf/2} { {{ck_n_v0}}+c3*({{ck_n_v1}}-{{ck_n_v0}}) } {tp+w-tckf/2} { {{ck_n_v0}}+c3*({{ck_n_v1}}-{{ck_n_v0}}) } {tp+w+tckf/2} { {{ck_n_v0}}+c4*({{ck_n_v1}}-{{ck_n_v0}})})
VD_P {{d_p}} 0 pwl(0 {{d_p_old}} {tmid-tfast/2} {{d_p_old}} {tmid+tfast/2} {{d_p_new}})
VD_N {{d_n}} 0 pwl(0 {{d_n_old}} {tmid-tfast/2} {{d_n_old}} {tmid+tfast/2} {{d_n_new}})
{{loads}}
{{references}}
