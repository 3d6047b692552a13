# Design counter4_en: OpenSTA against ngspice on the same synthesized netlist

Written by `ebcml -j 3 design tests/cases/designs/counter4_en.v --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --lib-dir /tmp/ebcml-work-design/lib` (src/design/). The RTL `tests/cases/designs/counter4_en.v` is mapped by Yosys onto our Liberty (tcl/design_synth.tcl: dfflibmap and abc with -liberty; the npn13G2 cells cml_*, the PMOS-load variants *_p, the follower buffers and the level shifter kept out by dont_use), the level pass inserts a level shifter scl_ls_r on every net feeding a lower-level pin (src/design/levels.h), and that one netlist is timed by OpenSTA (tcl/design.tcl: Liberty + SPEF + create_clock, set_clock_transition, set_input_transition, set_input_delay, set_load, set_propagated_clock; nothing else) and expanded to transistor level for ngspice (decks/design.sp: every cell's netlist from cells/, one tail-bias source per cell type at the Liberty's Sizer::library_bias, the SPEF's wires, a differential clock at the lower levels, the registers' RTL initial values as .ic). Every number below is from this run.

- Netlist: 15 cells after the level pass, 4 of them level shifters (3 scl_and2_r, 4 scl_dff_r, 4 scl_ls_r, 4 scl_xor2_r).
- Wires (SPEF and deck alike): per net and side, 1 fF at the driver + 1 fF per load pin; 10 ohm from the driver to each load pin, each side.
- Stimulus: clock transition 20.0 ps (20-80 %), inputs 20.0 ps transition 30.0 ps after each rising edge (set_input_delay), outputs loaded with 5 fF per side (set_load); 24 cycles of pseudo-random input vectors, the same in Icarus Verilog (tcl/design_tb.v) and ngspice.
- Function: every output just before every capturing edge must have the RTL's sign and at least 50 % of its full level Vswing/2 (a register still on its way has missed its capture window); checked at 1.10 x OpenSTA's minimum period. Capture windows: a register misses its window when its CK->Q exceeds 1.10 x its own CK->Q (same edge direction) at 2.0 x the minimum period, the 10 % pushout that defines every setup in our Liberty. ngspice fmax: geometric bisection on the period until the function fails or a register misses its capture window, over all cycles, to 1.0 %. Largest ngspice step 5.0 ps.
- Worst path: OpenSTA's worst setup path at the check period, from the launching clock edge at the start flip-flop's CK pin (the clock source for a path from an input) to the endpoint's D pin; ngspice measures the same pins in the same run: in every cycle where the endpoint's D moves, from the launching edge to its last crossing before the next edge (a hazard counts: D has settled only after its last crossing), and keeps the latest. Power: report_power (the Liberty's cell_leakage_power = Vsup x tail currents, plus switching) against ngspice's average VDD power over the checked cycles. An SCL gate steers a constant tail current, so its supply power is static: the leakage term carries it, and the switching term OpenSTA adds (C V^2 f per net, at its default activity) has no counterpart in the circuit; the Liberty has no internal_power yet (issue 11).

| corner        | cells | STA Tmin (ps) | STA fmax (GHz) | ngspice fmax (GHz) | fmax err % | STA path (ps) | ngspice path (ps) | path err % | STA power (mW) | ngspice power (mW) | power err % | leakage err % |                      function | hold slack (ps) |
| ------------- | ----: | ------------: | -------------: | -----------------: | ---------: | ------------: | ----------------: | ---------: | -------------: | -----------------: | ----------: | ------------: | ----------------------------: | --------------: |
| tt_1p20V_25C  |    15 |         994.6 |          1.005 |              0.961 |       +4.7 |         839.9 |             892.2 |       -5.9 |          4.935 |              4.559 |        +8.3 |          +0.0 | pass (24 cycles at 1094.1 ps) |           219.3 |
| ss_1p08V_125C |    15 |        1060.3 |          0.943 |              0.875 |       +7.8 |         896.7 |             970.1 |       -7.6 |          4.376 |              4.025 |        +8.7 |          +2.0 | pass (24 cycles at 1166.3 ps) |           226.4 |
| ff_1p32V_m40C |    15 |         959.1 |          1.043 |              0.996 |       +4.7 |         806.5 |             855.0 |       -5.7 |          5.515 |              5.041 |        +9.4 |          -0.5 | pass (24 cycles at 1055.0 ps) |           209.2 |

## Per corner

- tt_1p20V_25C: worst setup path u7/CK rise -> u10/D rise (839.9 ps, slack 99.5 ps at 1094.1 ps); worst hold path en fall -> u7/D rise (slack 219.3 ps); report_clock_min_period 994.6 ps; the endpoint moved in 2 of 24 cycles (latest in cycle 12, rise); function worst margin 97 % of Vswing/2; worst CK->Q at the check period 1.049 x its reference (cycle 13, u10/Q rise: CK->Q 179.7 ps = 1.049 x 171.2 ps); fmax bracket 1041.0 / 1030.7 ps, at the failing end: cycle 13, u10/Q rise: CK->Q 191.0 ps = 1.115 x 171.2 ps (more than 10 % pushout: missed its capture window); power: report_power 4.935 mW = leakage 4.560 + switching 0.375 + internal 0.000 (leakage alone against ngspice +0.0 %); 1143 s.
- ss_1p08V_125C: worst setup path u7/CK rise -> u10/D rise (896.7 ps, slack 106.0 ps at 1166.3 ps); worst hold path en fall -> u7/D rise (slack 226.4 ps); report_clock_min_period 1060.3 ps; the endpoint moved in 2 of 24 cycles (latest in cycle 12, rise); function worst margin 97 % of Vswing/2; worst CK->Q at the check period 1.064 x its reference (cycle 13, u10/Q rise: CK->Q 195.5 ps = 1.064 x 183.8 ps); fmax bracket 1143.3 / 1132.0 ps, at the failing end: cycle 13, u10/Q rise: CK->Q 202.2 ps = 1.100 x 183.8 ps (more than 10 % pushout: missed its capture window); power: report_power 4.376 mW = leakage 4.104 + switching 0.272 + internal 0.000 (leakage alone against ngspice +2.0 %); 1149 s.
- ff_1p32V_m40C: worst setup path u7/CK rise -> u10/D rise (806.5 ps, slack 95.9 ps at 1055.0 ps); worst hold path en fall -> u7/D rise (slack 209.2 ps); report_clock_min_period 959.1 ps; the endpoint moved in 2 of 24 cycles (latest in cycle 12, rise); function worst margin 97 % of Vswing/2; worst CK->Q at the check period 1.046 x its reference (cycle 13, u10/Q rise: CK->Q 170.0 ps = 1.046 x 162.5 ps); fmax bracket 1003.8 / 993.9 ps, at the failing end: cycle 13, u10/Q rise: CK->Q 179.9 ps = 1.107 x 162.5 ps (more than 10 % pushout: missed its capture window); power: report_power 5.515 mW = leakage 5.016 + switching 0.499 + internal 0.000 (leakage alone against ngspice -0.5 %); 1137 s.

## Outside the bounds

None.

## Cross-check: the divider's hand-off reading

`ebcml divider --variant r` (src/divider/) at the same corners: its latch ring timed by OpenSTA from the Liberty alone (time borrowing) and with the hand-off reading (an opening-edge setup per latch measured in ngspice and injected as clock uncertainty). This flow injects nothing; the column on the right is its library-alone error on this design.

| corner        | divider fmax err %, Liberty alone | divider fmax err %, hand-off | this design fmax err % |
| ------------- | --------------------------------: | ---------------------------: | ---------------------: |
| tt_1p20V_25C  |                             +71.0 |                         -3.2 |                   +4.7 |
| ss_1p08V_125C |                             +74.7 |                         -2.6 |                   +7.8 |
| ff_1p32V_m40C |                             +72.6 |                         -2.5 |                   +4.7 |
