# Design div4: OpenSTA against ngspice on the same synthesized netlist

Written by `ebcml -j 3 design tests/cases/designs/div4.v --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --lib-dir /tmp/ebcml-work-design/lib` (src/design/). The RTL `tests/cases/designs/div4.v` is mapped by Yosys onto our Liberty (tcl/design_synth.tcl: dfflibmap and abc with -liberty; the npn13G2 cells cml_*, the PMOS-load variants *_p, the follower buffers and the level shifter kept out by dont_use), the level pass inserts a level shifter scl_ls_r on every net feeding a lower-level pin (src/design/levels.h), and that one netlist is timed by OpenSTA (tcl/design.tcl: Liberty + SPEF + create_clock, set_clock_transition, set_input_transition, set_input_delay, set_load, set_propagated_clock; nothing else) and expanded to transistor level for ngspice (decks/design.sp: every cell's netlist from cells/, one tail-bias source per cell type at the Liberty's Sizer::library_bias, the SPEF's wires, a differential clock at the lower levels, the registers' RTL initial values as .ic). Every number below is from this run.

- Netlist: 3 cells after the level pass, 0 of them level shifters (2 scl_dff_r, 1 scl_inv_r).
- Wires (SPEF and deck alike): per net and side, 1 fF at the driver + 1 fF per load pin; 10 ohm from the driver to each load pin, each side.
- Stimulus: clock transition 20.0 ps (20-80 %), inputs 20.0 ps transition 30.0 ps after each rising edge (set_input_delay), outputs loaded with 5 fF per side (set_load); 24 cycles of pseudo-random input vectors, the same in Icarus Verilog (tcl/design_tb.v) and ngspice.
- Function: every output just before every capturing edge must have the RTL's sign and at least 50 % of its full level Vswing/2 (a register still on its way has missed its capture window); checked at 1.10 x OpenSTA's minimum period. Capture windows: a register misses its window when its CK->Q exceeds 1.10 x its own CK->Q (same edge direction) at 2.0 x the minimum period, the 10 % pushout that defines every setup in our Liberty. ngspice fmax: geometric bisection on the period until the function fails or a register misses its capture window, over all cycles, to 1.0 %. Largest ngspice step 5.0 ps.
- Worst path: OpenSTA's worst setup path at the check period, from the launching clock edge at the start flip-flop's CK pin (the clock source for a path from an input) to the endpoint's D pin; ngspice measures the same pins in the same run: in every cycle where the endpoint's D moves, from the launching edge to its last crossing before the next edge (a hazard counts: D has settled only after its last crossing), and keeps the latest. Power: report_power (the Liberty's cell_leakage_power = Vsup x tail currents, plus switching) against ngspice's average VDD power over the checked cycles. An SCL gate steers a constant tail current, so its supply power is static: the leakage term carries it, and the switching term OpenSTA adds (C V^2 f per net, at its default activity) has no counterpart in the circuit; the Liberty has no internal_power yet (issue 11).

| corner        | cells | STA Tmin (ps) | STA fmax (GHz) | ngspice fmax (GHz) | fmax err % | STA path (ps) | ngspice path (ps) | path err % | STA power (mW) | ngspice power (mW) | power err % | leakage err % |                     function | hold slack (ps) |
| ------------- | ----: | ------------: | -------------: | -----------------: | ---------: | ------------: | ----------------: | ---------: | -------------: | -----------------: | ----------: | ------------: | ---------------------------: | --------------: |
| tt_1p20V_25C  |     3 |         369.6 |          2.706 |              2.534 |       +6.8 |         214.9 |             215.0 |       -0.1 |          1.200 |              1.189 |        +1.0 |          +1.0 | pass (24 cycles at 406.6 ps) |           148.7 |
| ss_1p08V_125C |     3 |         393.1 |          2.544 |              2.335 |       +8.9 |         229.3 |             231.7 |       -1.0 |          1.080 |              1.062 |        +1.7 |          +1.7 | pass (24 cycles at 432.5 ps) |           156.9 |
| ff_1p32V_m40C |     3 |         357.8 |          2.795 |              2.618 |       +6.8 |         205.5 |             204.7 |       +0.4 |          1.320 |              1.310 |        +0.8 |          +0.8 | pass (24 cycles at 393.6 ps) |           138.0 |

## Per corner

- tt_1p20V_25C: worst setup path u2/CK rise -> u1/D rise (214.9 ps, slack 37.0 ps at 406.6 ps); worst hold path u1/CK rise -> u2/D rise (slack 148.7 ps); report_clock_min_period 369.6 ps; the endpoint moved in 12 of 24 cycles (latest in cycle 5, fall); function worst margin 64 % of Vswing/2; worst CK->Q at the check period 1.082 x its reference (cycle 0, u1/Q rise: CK->Q 157.4 ps = 1.082 x 145.5 ps); fmax bracket 394.6 / 390.7 ps, at the failing end: cycle 2, u1/Q fall: CK->Q 158.3 ps = 1.106 x 143.1 ps (more than 10 % pushout: missed its capture window); power: report_power 1.200 mW = leakage 1.200 + switching 0.000 + internal 0.000 (leakage alone against ngspice +1.0 %); 308 s.
- ss_1p08V_125C: worst setup path u2/CK rise -> u1/D rise (229.3 ps, slack 39.3 ps at 432.5 ps); worst hold path u1/CK rise -> u2/D rise (slack 156.9 ps); report_clock_min_period 393.1 ps; the endpoint moved in 12 of 24 cycles (latest in cycle 13, fall); function worst margin 62 % of Vswing/2; worst CK->Q at the check period 1.087 x its reference (cycle 10, u1/Q fall: CK->Q 167.6 ps = 1.087 x 154.1 ps); fmax bracket 428.2 / 423.9 ps, at the failing end: cycle 2, u1/Q fall: CK->Q 169.6 ps = 1.101 x 154.1 ps (more than 10 % pushout: missed its capture window); power: report_power 1.080 mW = leakage 1.080 + switching 0.000 + internal 0.000 (leakage alone against ngspice +1.7 %); 315 s.
- ff_1p32V_m40C: worst setup path u2/CK rise -> u1/D rise (205.5 ps, slack 35.8 ps at 393.6 ps); worst hold path u1/CK rise -> u2/D rise (slack 138.0 ps); report_clock_min_period 357.8 ps; the endpoint moved in 12 of 24 cycles (latest in cycle 5, fall); function worst margin 66 % of Vswing/2; worst CK->Q at the check period 1.078 x its reference (cycle 0, u1/Q rise: CK->Q 148.7 ps = 1.078 x 138.0 ps); fmax bracket 382.0 / 378.2 ps, at the failing end: cycle 2, u1/Q fall: CK->Q 150.0 ps = 1.104 x 135.9 ps (more than 10 % pushout: missed its capture window); power: report_power 1.320 mW = leakage 1.320 + switching 0.000 + internal 0.000 (leakage alone against ngspice +0.8 %); 315 s.

## Outside the bounds

None.

## Cross-check: the divider's hand-off reading

`ebcml divider --variant r` (src/divider/) at the same corners: its latch ring timed by OpenSTA from the Liberty alone (time borrowing) and with the hand-off reading (an opening-edge setup per latch measured in ngspice and injected as clock uncertainty). This flow injects nothing; the column on the right is its library-alone error on this design.

| corner        | divider fmax err %, Liberty alone | divider fmax err %, hand-off | this design fmax err % |
| ------------- | --------------------------------: | ---------------------------: | ---------------------: |
| tt_1p20V_25C  |                             +71.0 |                         -3.2 |                   +6.8 |
| ss_1p08V_125C |                             +74.7 |                         -2.6 |                   +8.9 |
| ff_1p32V_m40C |                             +72.6 |                         -2.5 |                   +6.8 |
