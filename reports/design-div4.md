# Design div4: OpenSTA against ngspice on the same synthesized netlist

Written by `ebcml -j 3 design tests/cases/designs/div4.v --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --lib-dir /tmp/ebcml-work-design/lib` (src/design/). The RTL `tests/cases/designs/div4.v` is mapped by Yosys onto our Liberty (tcl/design_synth.tcl: dfflibmap and abc with -liberty; the npn13G2 cells cml_*, the PMOS-load variants *_p, the follower buffers and the level shifter kept out by dont_use), the level pass inserts a level shifter scl_ls_r on every net feeding a lower-level pin (src/design/levels.h), and that one netlist is timed by OpenSTA (tcl/design.tcl: Liberty + SPEF + create_clock, set_clock_transition, set_input_transition, set_input_delay, set_load, set_propagated_clock; nothing else) and expanded to transistor level for ngspice (decks/design.sp: every cell's netlist from cells/, one tail-bias source per cell type at the Liberty's Sizer::library_bias, the SPEF's wires, a differential clock at the lower levels, the registers' RTL initial values as .ic). Every number below is from this run.

- Netlist: 3 cells after the level pass, 0 of them level shifters (2 scl_dff_r, 1 scl_inv_r).
- Wires (SPEF and deck alike): per net and side, 1 fF at the driver + 1 fF per load pin; 10 ohm from the driver to each load pin, each side.
- Stimulus: clock transition 20.0 ps (20-80 %), inputs 20.0 ps transition 30.0 ps after each rising edge (set_input_delay), outputs loaded with 5 fF per side (set_load); 24 cycles of pseudo-random input vectors, the same in Icarus Verilog (tcl/design_tb.v) and ngspice.
- Function: every output just before every capturing edge must have the RTL's sign and at least 50 % of its full level Vswing/2 (a register still on its way has missed its capture window); checked at 1.10 x OpenSTA's minimum period. ngspice fmax: geometric bisection on the period of the same check over the first 16 cycles, to 1.0 %. Largest ngspice step 5.0 ps.
- Worst path: OpenSTA's worst setup path at the check period, from the launching clock edge at the start flip-flop's CK pin (the clock source for a path from an input) to the endpoint's D pin; ngspice measures the same pins in the same run, in every cycle where the endpoint ends on the named edge, and keeps the worst. Power: report_power (the Liberty's cell_leakage_power = Vsup x tail currents, plus switching) against ngspice's average VDD power over the checked cycles.

| corner        | cells | STA Tmin (ps) | STA fmax (GHz) | ngspice fmax (GHz) | fmax err % | STA path (ps) | ngspice path (ps) | path err % | STA power (mW) | ngspice power (mW) | power err % |                     function | hold slack (ps) |
| ------------- | ----: | ------------: | -------------: | -----------------: | ---------: | ------------: | ----------------: | ---------: | -------------: | -----------------: | ----------: | ---------------------------: | --------------: |
| tt_1p20V_25C  |     3 |         369.6 |          2.706 |              2.611 |       +3.6 |         214.9 |             215.0 |       -0.1 |          1.200 |              1.189 |        +1.0 | pass (24 cycles at 406.6 ps) |           148.7 |
| ss_1p08V_125C |     3 |         393.1 |          2.544 |              2.430 |       +4.7 |         229.3 |             231.7 |       -1.0 |          1.080 |              1.062 |        +1.7 | pass (24 cycles at 432.5 ps) |           156.9 |
| ff_1p32V_m40C |     3 |         357.8 |          2.795 |              2.724 |       +2.6 |         205.5 |             204.7 |       +0.4 |          1.320 |              1.310 |        +0.8 | pass (24 cycles at 393.6 ps) |           138.0 |

## Per corner

- tt_1p20V_25C: worst setup path u2/CK rise -> u1/D rise (214.9 ps, slack 37.0 ps at 406.6 ps); worst hold path u1/CK rise -> u2/D rise (slack 148.7 ps); report_clock_min_period 369.6 ps; ngspice path fired in 6 of 24 cycles (worst in cycle 7); function worst margin 64 % of Vswing/2; fmax bracket 383.0 / 379.2 ps, at the failing end: cycle 5, q[1]: RTL 1, ngspice +0.149 V (50 % of the 0.299 V level); power: report_power 1.200 mW = leakage 1.200 + switching 0.000 + internal 0.000; 21 ngspice runs, 337 s.
- ss_1p08V_125C: worst setup path u2/CK rise -> u1/D rise (229.3 ps, slack 39.3 ps at 432.5 ps); worst hold path u1/CK rise -> u2/D rise (slack 156.9 ps); report_clock_min_period 393.1 ps; ngspice path fired in 6 of 24 cycles (worst in cycle 23); function worst margin 62 % of Vswing/2; fmax bracket 411.5 / 407.4 ps, at the failing end: cycle 3, q[1]: RTL 0, ngspice -0.161 V (49 % of the 0.328 V level); power: report_power 1.080 mW = leakage 1.080 + switching 0.000 + internal 0.000; 21 ngspice runs, 339 s.
- ff_1p32V_m40C: worst setup path u2/CK rise -> u1/D rise (205.5 ps, slack 35.8 ps at 393.6 ps); worst hold path u1/CK rise -> u2/D rise (slack 138.0 ps); report_clock_min_period 357.8 ps; ngspice path fired in 6 of 24 cycles (worst in cycle 11); function worst margin 66 % of Vswing/2; fmax bracket 367.1 / 363.5 ps, at the failing end: cycle 3, q[1]: RTL 0, ngspice -0.134 V (49 % of the 0.272 V level); power: report_power 1.320 mW = leakage 1.320 + switching 0.000 + internal 0.000; 21 ngspice runs, 338 s.

## Outside the bounds

None.

## Cross-check: the divider's hand-off reading

`ebcml divider --variant r` (src/divider/) at the same corners: its latch ring timed by OpenSTA from the Liberty alone (time borrowing) and with the hand-off reading (an opening-edge setup per latch measured in ngspice and injected as clock uncertainty). This flow injects nothing; the column on the right is its library-alone error on this design.

| corner        | divider fmax err %, Liberty alone | divider fmax err %, hand-off | this design fmax err % |
| ------------- | --------------------------------: | ---------------------------: | ---------------------: |
| tt_1p20V_25C  |                             +71.0 |                         -3.2 |                   +3.6 |
| ss_1p08V_125C |                             +74.7 |                         -2.6 |                   +4.7 |
| ff_1p32V_m40C |                             +72.6 |                         -2.5 |                   +2.6 |
