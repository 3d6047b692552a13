# Design div4: OpenSTA against ngspice on the same synthesized netlist

Source tree: `3cc9567` (the commit; -dirty when a tracked file outside reports/ and samples/ differs from it).

Written by `ebcml -j 6 design tests/cases/designs/div4.v --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C` (src/design/). The RTL `tests/cases/designs/div4.v` is mapped by Yosys onto our Liberty (tcl/design_synth.tcl: dfflibmap and abc with -liberty; the npn13G2 cells cml_*, the PMOS-load variants *_p, the follower buffers and the level shifter kept out by dont_use), the level pass inserts a level shifter scl_ls_r on every net feeding a lower-level pin (src/design/levels.h), and that one netlist is timed by OpenSTA (tcl/design.tcl: Liberty + SPEF + create_clock, set_clock_transition, set_input_transition, set_input_delay, set_load, set_propagated_clock; nothing else) and expanded to transistor level for ngspice (decks/design.sp: every cell's netlist from cells/, one tail-bias source per cell type at the Liberty's Sizer::library_bias, the SPEF's wires, a differential clock at the lower levels, the registers' RTL initial values as .ic). Every number below is from this run.

- Netlist: 3 cells after the level pass, 0 of them level shifters (2 scl_dff_r, 1 scl_inv_r).
- Wires (SPEF and deck alike): per net and side, 1 fF at the driver + 1 fF per load pin; 10 ohm from the driver to each load pin, each side.
- Stimulus: clock transition 20.0 ps (20-80 %), inputs 20.0 ps transition 30.0 ps after each rising edge (set_input_delay), outputs loaded with 5 fF per side (set_load); 24 cycles (no data input: the outputs' whole sequence, 4 cycles before it repeats), the same in Icarus Verilog (tcl/design_tb.v) and ngspice.
- Function: every output just before every capturing edge must have the RTL's sign and at least 50 % of its full level Vswing/2 (a register still on its way has missed its capture window); checked at 1.10 x OpenSTA's minimum period. Capture windows: a register misses its window when its CK->Q exceeds 1.10 x its own CK->Q (same edge direction) at 2.0 x the minimum period, the 10 % pushout that defines every setup in our Liberty. ngspice fmax: geometric bisection on the period until the function fails or a register misses its capture window, over all cycles, to 1.0 %. Largest ngspice step 5.0 ps.
- Worst path: OpenSTA's worst setup path at the check period, from the launching clock edge at the start flip-flop's CK pin (the clock source for a path from an input) to the endpoint's D pin; ngspice measures the same pins in the same run: in every cycle where the endpoint's D moves, from the launching edge to its last crossing before the next edge (a hazard counts: D has settled only after its last crossing), and keeps the latest. Power: report_power (leakage_power per input state, the switching OpenSTA adds, and the internal_power tables) against ngspice's average VDD power over the checked cycles. An SCL gate steers a constant tail current, so its supply power is almost all static; each internal_power value is the supply energy measured on its edge less 1/2 CL Vsup^2, so that internal plus switching is what the edge draws above the static current (char/internal_power.h). Limits: report_check_types -max_slew -max_capacitance lists every pin whose slew or load lies outside the Liberty's index (none expected).

| corner        | cells | STA Tmin (ps) | STA fmax (GHz) | ngspice fmax (GHz) | fmax err % | STA path (ps) | ngspice path (ps) | path err % | STA power (mW) | ngspice power (mW) | power err % | leakage err % |                     function | hold slack (ps) |
| ------------- | ----: | ------------: | -------------: | -----------------: | ---------: | ------------: | ----------------: | ---------: | -------------: | -----------------: | ----------: | ------------: | ---------------------------: | --------------: |
| tt_1p20V_25C  |     3 |         375.6 |          2.662 |              2.519 |       +5.7 |         219.7 |             214.2 |       +2.6 |          1.201 |              1.189 |        +1.0 |          +1.0 | pass (24 cycles at 413.2 ps) |           149.9 |
| ss_1p08V_125C |     3 |         398.8 |          2.508 |              2.349 |       +6.8 |         234.4 |             230.6 |       +1.6 |          1.081 |              1.063 |        +1.7 |          +1.7 | pass (24 cycles at 438.7 ps) |           157.1 |
| ff_1p32V_m40C |     3 |         363.2 |          2.753 |              2.604 |       +5.7 |         210.0 |             204.1 |       +2.9 |          1.321 |              1.310 |        +0.8 |          +0.8 | pass (24 cycles at 399.6 ps) |           140.2 |

## Per corner

- tt_1p20V_25C: worst setup path u2/CK rise -> u1/D rise (219.7 ps, slack 37.6 ps at 413.2 ps); worst hold path u1/CK rise -> u2/D fall (slack 149.9 ps); report_clock_min_period 375.6 ps; the endpoint moved in 12 of 24 cycles (latest in cycle 5, fall); function worst margin 66 % of Vswing/2; worst CK->Q at the check period 1.082 x its reference (cycle 0, u1/Q rise: CK->Q 157.4 ps = 1.082 x 145.5 ps); fmax bracket 397.0 / 393.1 ps, at the failing end: cycle 2, u1/Q fall: CK->Q 157.6 ps = 1.101 x 143.1 ps (more than 10 % pushout: missed its capture window); power: report_power 1.201 mW = leakage 1.201 + switching 0.000 + internal 0.000 (leakage alone against ngspice +1.0 %); pins outside max_transition / max_capacitance: 0; 19 s.
- ss_1p08V_125C: worst setup path u2/CK rise -> u1/D rise (234.4 ps, slack 39.9 ps at 438.7 ps); worst hold path u1/CK rise -> u2/D fall (slack 157.1 ps); report_clock_min_period 398.8 ps; the endpoint moved in 12 of 24 cycles (latest in cycle 5, fall); function worst margin 64 % of Vswing/2; worst CK->Q at the check period 1.079 x its reference (cycle 6, u1/Q fall: CK->Q 166.3 ps = 1.079 x 154.1 ps); fmax bracket 425.7 / 421.5 ps, at the failing end: cycle 2, u1/Q fall: CK->Q 170.4 ps = 1.106 x 154.1 ps (more than 10 % pushout: missed its capture window); power: report_power 1.081 mW = leakage 1.081 + switching 0.000 + internal 0.000 (leakage alone against ngspice +1.7 %); pins outside max_transition / max_capacitance: 0; 16 s.
- ff_1p32V_m40C: worst setup path u2/CK rise -> u1/D rise (210.0 ps, slack 36.4 ps at 399.6 ps); worst hold path u1/CK rise -> u2/D fall (slack 140.2 ps); report_clock_min_period 363.2 ps; the endpoint moved in 12 of 24 cycles (latest in cycle 5, fall); function worst margin 67 % of Vswing/2; worst CK->Q at the check period 1.078 x its reference (cycle 0, u1/Q rise: CK->Q 148.7 ps = 1.078 x 138.0 ps); fmax bracket 384.0 / 380.2 ps, at the failing end: cycle 6, u1/Q fall: CK->Q 149.7 ps = 1.102 x 135.9 ps (more than 10 % pushout: missed its capture window); power: report_power 1.321 mW = leakage 1.321 + switching 0.000 + internal 0.000 (leakage alone against ngspice +0.8 %); pins outside max_transition / max_capacitance: 0; 15 s.

## Outside the bounds

None.

## Cross-check: the divider's hand-off reading

`ebcml divider --variant r` (src/divider/) at the same corners: its latch ring timed by OpenSTA from the Liberty alone (time borrowing and the latches' min_pulse_width) and with the hand-off reading (an opening-edge setup per latch measured in ngspice and injected as clock uncertainty). This flow injects nothing; the column on the right is its library-alone error on this design.

| corner        | divider fmax err %, Liberty alone | divider fmax err %, hand-off | this design fmax err % |
| ------------- | --------------------------------: | ---------------------------: | ---------------------: |
| tt_1p20V_25C  |                              +2.5 |                         -2.4 |                   +5.7 |
| ss_1p08V_125C |                              +2.6 |                         -2.0 |                   +6.8 |
| ff_1p32V_m40C |                              +2.3 |                         -2.3 |                   +5.7 |
