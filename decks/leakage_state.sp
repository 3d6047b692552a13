* ErrorBoundCML static power of cell {{cell}} in one state of its inputs (leakage_power per state).
* Every input pin steps through three levels x0, x1, x2 (0 or 1, set by the session; each phase lasts
* tphase, the steps are fast ramps): a sequential cell first stores a value (its clock opens and closes
* on it) and then takes the final clock and data levels; a combinational cell keeps one level. The
* supply power is averaged over the last quarter of the last phase, by then settled.
{{models}}
.include {{netlist}}
.param tphase={{tphase}} tfast={{tfast}}
{{params}}
{{supplies}}
XDUT {{ports}} {{subckt}}
{{inputs}}
{{loads}}
{{references}}
