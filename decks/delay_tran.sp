* Propagation delay of {{cell}} for the book's delay model (eq. 7.2, book §7.2): a step-like
* differential input (1 ps edges; the book's delay is defined for a step, §6.2.2) on {{pin}}, the
* other inputs held, CL on each output node. Delay at the 50 % differential crossing of input and
* output, both edges. Sweep columns: cell sizes, vsw, biases, cl, tper.
{{models}}
.include {{netlist}}
{{params}}
.param cl=0 tper=1n tedge=1p t0=20p
.option noinit
{{supplies}}
{{inputs}}
{{instance}}
CLP {{out_p}} 0 {cl}
CLN {{out_n}} 0 {cl}
{{playback}}
