* ErrorBoundCML kit-cell sequence testbench: cell {{cell}}: {{title}}.
* Every input pin is a piecewise-linear source that holds its start level and ramps at each of its
* edges: edge k is centred at te<k> with the full ramp tf<k> (a 20-80 % transition / 0.6); an edge
* written with +toff is the one a search moves (toff_ps in ps). Every output carries cl; a
* three-state output also sees a resistor to a level source (the level its floating load is held at).
{{models}}
.include {{netlist}}
.param cl=1f toff_ps=0{{params}}
.param toff='toff_ps*1e-12'
{{supplies}}
XDUT {{ports}} {{subckt}}
{{sources}}
{{loads}}
{{pull}}
