* ErrorBoundCML minimum pulse width of latch {{cell}}'s clock {{clock}} (high), as the phase width of
* a two-phase chain of the latch itself: {{stages}} like latches in a row, each one's {{data}} the
* output of the one before, odd stages transparent while phase a is 1, even ones while it is 0; the
* last stage's output loads one more like latch (its {{data}} pin), so that every measured stage
* drives the same load: the {{data}} pin of a like latch. Phase a is 0 (odd stages closed) until its
* first rising edge at t1, then a square wave of half period h (every edge ramps in tck 20-80 %, full
* ramp tck/0.6; 50 % points at t1 + k h). Stage 1's data turns to the new value at tmid while it is
* closed; stage k opens at t1 + (k - 1) h and must pass the value on. Every output starts at the old
* value (.ic, the even stages transparent on the old data).
{{models}}
.include {{netlist}}
.param tck=100p h=1n t1=2n tmid=1n tstep=1p settle=1n
.param tfast={{tfast}} tckf='tck/0.6'
{{supplies}}
{{statics}}
VA_P ebc_a_p 0 PULSE({{ck_p_v0}} {{ck_p_v1}} {t1-tckf/2} {tckf} {tckf} {h-tckf} {2*h})
VA_N ebc_a_n 0 PULSE({{ck_n_v0}} {{ck_n_v1}} {t1-tckf/2} {tckf} {tckf} {h-tckf} {2*h})
VD_P ebc_s0_p 0 pwl(0 {{d_p_old}} {tmid-tfast/2} {{d_p_old}} {tmid+tfast/2} {{d_p_new}})
VD_N ebc_s0_n 0 pwl(0 {{d_n_old}} {tmid-tfast/2} {{d_n_old}} {tmid+tfast/2} {{d_n_new}})
{{chain}}
.ic {{initial}}
