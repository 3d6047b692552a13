# Design counter4_en: OpenSTA against ngspice on the same synthesized netlist

Written by `ebcml -j 3 design tests/cases/designs/counter4_en.v --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --lib-dir /tmp/fg2/libs` (src/design/). The RTL `tests/cases/designs/counter4_en.v` is mapped by Yosys onto our Liberty (tcl/design_synth.tcl: dfflibmap and abc with -liberty; the npn13G2 cells cml_*, the PMOS-load variants *_p, the follower buffers and the level shifter kept out by dont_use), the level pass inserts a level shifter scl_ls_r on every net feeding a lower-level pin (src/design/levels.h), and that one netlist is timed by OpenSTA (tcl/design.tcl: Liberty + SPEF + create_clock, set_clock_transition, set_input_transition, set_input_delay, set_load, set_propagated_clock; nothing else) and expanded to transistor level for ngspice (decks/design.sp: every cell's netlist from cells/, one tail-bias source per cell type at the Liberty's Sizer::library_bias, the SPEF's wires, a differential clock at the lower levels, the registers' RTL initial values as .ic). Every number below is from this run.

- Netlist: 15 cells after the level pass, 4 of them level shifters (3 scl_and2_r, 4 scl_dff_r, 4 scl_ls_r, 4 scl_xor2_r).
- Wires (SPEF and deck alike): per net and side, 1 fF at the driver + 1 fF per load pin; 10 ohm from the driver to each load pin, each side.
- Stimulus: clock transition 20.0 ps (20-80 %), inputs 20.0 ps transition 30.0 ps after each rising edge (set_input_delay), outputs loaded with 5 fF per side (set_load); 24 cycles of pseudo-random input vectors, the same in Icarus Verilog (tcl/design_tb.v) and ngspice.
- Function: every output just before every capturing edge must have the RTL's sign and at least 50 % of its full level Vswing/2 (a register still on its way has missed its capture window); checked at 1.10 x OpenSTA's minimum period. Capture windows: a register misses its window when its CK->Q exceeds 1.10 x its own CK->Q (same edge direction) at 2.0 x the minimum period, the 10 % pushout that defines every setup in our Liberty. ngspice fmax: geometric bisection on the period until the function fails or a register misses its capture window, over all cycles, to 1.0 %. Largest ngspice step 5.0 ps.
- Worst path: OpenSTA's worst setup path at the check period, from the launching clock edge at the start flip-flop's CK pin (the clock source for a path from an input) to the endpoint's D pin; ngspice measures the same pins in the same run: in every cycle where the endpoint's D moves, from the launching edge to its last crossing before the next edge (a hazard counts: D has settled only after its last crossing), and keeps the latest. Power: report_power (the Liberty's cell_leakage_power = Vsup x tail currents, plus switching) against ngspice's average VDD power over the checked cycles. An SCL gate steers a constant tail current, so its supply power is static: the leakage term carries it, and the switching term OpenSTA adds (C V^2 f per net, at its default activity) has no counterpart in the circuit; the Liberty has no internal_power yet (issue 11).

| corner        | cells | STA Tmin (ps) | STA fmax (GHz) | ngspice fmax (GHz) | fmax err % | STA path (ps) | ngspice path (ps) | path err % | STA power (mW) | ngspice power (mW) | power err % | leakage err % |                      function | hold slack (ps) |
| ------------- | ----: | ------------: | -------------: | -----------------: | ---------: | ------------: | ----------------: | ---------: | -------------: | -----------------: | ----------: | ------------: | ----------------------------: | --------------: |
| tt_1p20V_25C  |    15 |         930.5 |          1.075 |              1.037 |       +3.6 |         775.8 |             808.2 |       -4.0 |          4.945 |              4.544 |        +8.8 |          +0.4 | pass (24 cycles at 1023.5 ps) |           211.0 |
| ss_1p08V_125C |    15 |         989.1 |          1.011 |              0.956 |       +5.7 |         825.5 |             881.8 |       -6.4 |          4.382 |              3.975 |       +10.3 |          +3.2 | pass (24 cycles at 1088.0 ps) |           216.2 |
| ff_1p32V_m40C |    15 |         897.4 |          1.114 |              1.086 |       +2.6 |         744.8 |             776.0 |       -4.0 |          5.527 |              5.030 |        +9.9 |          -0.3 |  pass (24 cycles at 987.2 ps) |           201.4 |

## Per corner

- tt_1p20V_25C: worst setup path u7/CK rise -> u10/D rise (775.8 ps, slack 93.1 ps at 1023.5 ps); worst hold path en rise -> u7/D rise (slack 211.0 ps); report_clock_min_period 930.5 ps; the endpoint moved in 2 of 24 cycles (latest in cycle 12, rise); function worst margin 96 % of Vswing/2; worst CK->Q at the check period 1.042 x its reference (cycle 13, u10/Q rise: CK->Q 177.9 ps = 1.042 x 170.7 ps); fmax bracket 964.2 / 954.7 ps, at the failing end: cycle 13, u10/Q rise: CK->Q 188.0 ps = 1.101 x 170.7 ps (more than 10 % pushout: missed its capture window); power: report_power 4.945 mW = leakage 4.560 + switching 0.385 + internal 0.000 (leakage alone against ngspice +0.4 %); 1542 s.
- ss_1p08V_125C: worst setup path u7/CK rise -> u10/D rise (825.5 ps, slack 99.0 ps at 1088.0 ps); worst hold path en rise -> u7/D rise (slack 216.2 ps); report_clock_min_period 989.1 ps; the endpoint moved in 2 of 24 cycles (latest in cycle 12, rise); function worst margin 96 % of Vswing/2; worst CK->Q at the check period 1.057 x its reference (cycle 13, u10/Q rise: CK->Q 193.5 ps = 1.057 x 183.1 ps); fmax bracket 1045.5 / 1035.2 ps, at the failing end: cycle 13, u10/Q rise: CK->Q 204.2 ps = 1.115 x 183.1 ps (more than 10 % pushout: missed its capture window); power: report_power 4.382 mW = leakage 4.104 + switching 0.278 + internal 0.000 (leakage alone against ngspice +3.2 %); 1548 s.
- ff_1p32V_m40C: worst setup path u7/CK rise -> u10/D rise (744.8 ps, slack 89.8 ps at 987.2 ps); worst hold path en rise -> u7/D rise (slack 201.4 ps); report_clock_min_period 897.4 ps; the endpoint moved in 2 of 24 cycles (latest in cycle 12, rise); function worst margin 97 % of Vswing/2; worst CK->Q at the check period 1.040 x its reference (cycle 13, u10/Q rise: CK->Q 168.6 ps = 1.040 x 162.0 ps); fmax bracket 920.8 / 911.6 ps, at the failing end: cycle 13, u10/Q rise: CK->Q 180.4 ps = 1.114 x 162.0 ps (more than 10 % pushout: missed its capture window); power: report_power 5.527 mW = leakage 5.016 + switching 0.511 + internal 0.000 (leakage alone against ngspice -0.3 %); 1529 s.

## Outside the bounds

- ss_1p08V_125C report_power: +10.3 % (bound 10 %)

## Cross-check: the divider's hand-off reading

`ebcml divider --variant r` (src/divider/) at the same corners: its latch ring timed by OpenSTA from the Liberty alone (time borrowing) and with the hand-off reading (an opening-edge setup per latch measured in ngspice and injected as clock uncertainty). This flow injects nothing; the column on the right is its library-alone error on this design.

| corner        | divider fmax err %, Liberty alone | divider fmax err %, hand-off | this design fmax err % |
| ------------- | --------------------------------: | ---------------------------: | ---------------------: |
| tt_1p20V_25C  |                             +71.0 |                         -3.2 |                   +3.6 |
| ss_1p08V_125C |                             +74.7 |                         -2.6 |                   +5.7 |
| ff_1p32V_m40C |                             +72.6 |                         -2.5 |                   +2.6 |
