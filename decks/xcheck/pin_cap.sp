* ebcml xcheck pin_cap: cell {{cell}}, input {{pin}}, one {{edge}} ramp, others held at {{state}}.
* What it measures, for the independent check of rise_capacitance / fall_capacitance: the charge
* the ideal driver of the pin's P side delivers into the cell over the pin's own ramp (from its
* start to its end), and that side's voltage step; C = Q / dV per side (C++). The charge that
* arrives after the ramp (a slow Miller tail) is not what an upstream driver sees while it switches
* the pin, and is left out, as the library header defines it.
* Why a transient from DC: the ramp starts from the operating point of the pin's old level, so no
* earlier edge leaves charge or heat behind. A latch's or flip-flop's stored value is a bistable
* whose operating point a .nodeset does not secure (npn13G2's self-heating sends Newton to a NaN at
* ss, and gmin stepping then finds the balanced, metastable point): behavioural sources hold each
* storing pair at its stated level (+-Vswing/2) through a conductance stronger than the pair's
* regeneration while the operating point is solved, and fade out well before the ramp; at that
* level they carry next to no current, so letting go moves nothing. C++ verifies the level at the
* ramp's start. The ramp is linear over the full swing and lasts tin / 0.6 (tin = its 20-80 %
* time); each output side carries cl, since the Miller charge during the ramp depends on how far
* the output moves meanwhile. The run ends a little after the ramp: nothing later is read.
{{models}}
.include {{netlist}}
{{bias}}
{{dut}}
{{held}}
* the pin under test: each side one linear ramp from t_a to t_b
VXP_P {{in_p}} 0 pwl(0 {{in_p0}} {{t_a}} {{in_p0}} {{t_b}} {{in_p1}})
VXP_N {{in_n}} 0 pwl(0 {{in_n0}} {{t_a}} {{in_n0}} {{t_b}} {{in_n1}})
{{loads}}
{{forcing}}
.control
set ebc_tran = ( "{{tstep}}" "{{tstop}}" 0 "{{tmax}}" )
{{tran_bound}}
tran $ebc_tran
* current out of the driver into the P side (a source's current is counted into its + node)
let xp_into = -i(VXP_P)
meas tran xp_charge integ xp_into from={{t_a}} to={{t_b}}
meas tran xp_v_a find v({{in_p}}) at={{t_a}}
meas tran xp_v_b find v({{in_p}}) at={{t_b}}
* the output where the ramp starts: a stored value must be the one steered to
let xp_vout = v({{out_p}}) - v({{out_n}})
meas tran xp_out_a find xp_vout at={{t_a}}
.endc
.end
