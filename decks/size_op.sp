* Sizing check of {{cell}}: at the logic threshold of input {{pin}}, the differential swing
* (eq. 2.43: the output pair moved from one rail of the input swing to the other), the small-signal
* gain (eq. 2.44) and the tail current. Other inputs are held as the cell kind needs
* (src/sizing/probe.cpp). Sweep columns: the cell parameters, vsw and the biases.
{{models}}
.include {{netlist}}
{{params}}
.option noinit{{op_options}}
{{supplies}}
VD vd 0 0
{{inputs}}
{{instance}}
