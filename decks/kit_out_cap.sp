* ErrorBoundCML: capacitance of the disabled three-state output {{out}} of {{cell}} (inputs {{state}}).
* A source drives the output pin up at t1 and down at t2, each a linear ramp of tin/0.6 (tin the
* 20-80 % transition); the charge it delivers over each ramp divided by VDD is the pin's rise and
* fall capacitance, the way an input's is measured (pin_cap.control).
{{models}}
.include {{netlist}}
.param tin=100p t1=20p t2=1n tstop=2n
.param tfull='tin/0.6'
{{supplies}}
{{statics}}
XDUT {{ports}} {{subckt}}
VOUT {{out}} 0 pwl(0 0 {t1} 0 {t1+tfull} {{vdd}} {t2} {{vdd}} {t2+tfull} 0)
