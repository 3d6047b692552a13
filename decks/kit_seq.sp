* ErrorBoundCML kit-cell sequence testbench: cell {{cell}}: {{title}}.
* Every input pin is a piecewise-linear source that holds its start level and ramps at each of its
* edges: edge k is centred at te<k> with the full ramp tf<k> (a 20-80 % transition / 0.6); an edge
* written with +toff is the one a search moves (toff_ps in ps). Every output carries cl; during a
* three-state disable test the output is also held at the other rail through a small resistance to a
* level source, its current read by the 0 V source VPM.
{{models}}
.include {{netlist}}
.param cl=1f toff_ps=0{{params}}
.param toff='toff_ps*1e-12'
{{supplies}}
XDUT {{ports}} {{subckt}}
{{sources}}
{{loads}}
{{pull}}
