# Design lfsr8: OpenSTA against ngspice on the same synthesized netlist

Source tree: `3cc9567` (the commit; -dirty when a tracked file outside reports/ and samples/ differs from it).

Written by `ebcml -j 2 design tests/cases/designs/lfsr8.v --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --cycles 32` (src/design/). The RTL `tests/cases/designs/lfsr8.v` is mapped by Yosys onto our Liberty (tcl/design_synth.tcl: dfflibmap and abc with -liberty; the npn13G2 cells cml_*, the PMOS-load variants *_p, the follower buffers and the level shifter kept out by dont_use), the level pass inserts a level shifter scl_ls_r on every net feeding a lower-level pin (src/design/levels.h), and that one netlist is timed by OpenSTA (tcl/design.tcl: Liberty + SPEF + create_clock, set_clock_transition, set_input_transition, set_input_delay, set_load, set_propagated_clock; nothing else) and expanded to transistor level for ngspice (decks/design.sp: every cell's netlist from cells/, one tail-bias source per cell type at the Liberty's Sizer::library_bias, the SPEF's wires, a differential clock at the lower levels, the registers' RTL initial values as .ic). Every number below is from this run.

- Netlist: 14 cells after the level pass, 3 of them level shifters (8 scl_dff_r, 3 scl_ls_r, 3 scl_xor2_r).
- Wires (SPEF and deck alike): per net and side, 1 fF at the driver + 1 fF per load pin; 10 ohm from the driver to each load pin, each side.
- Stimulus: clock transition 20.0 ps (20-80 %), inputs 20.0 ps transition 30.0 ps after each rising edge (set_input_delay), outputs loaded with 5 fF per side (set_load); 32 cycles (no data input: 32 of the 255 cycles of the outputs' sequence; a path that first changes an output later is timed by OpenSTA but not run here, `--cycles 255` runs it all), the same in Icarus Verilog (tcl/design_tb.v) and ngspice.
- Function: every output just before every capturing edge must have the RTL's sign and at least 50 % of its full level Vswing/2 (a register still on its way has missed its capture window); checked at 1.10 x OpenSTA's minimum period. Capture windows: a register misses its window when its CK->Q exceeds 1.10 x its own CK->Q (same edge direction) at 2.0 x the minimum period, the 10 % pushout that defines every setup in our Liberty. ngspice fmax: geometric bisection on the period until the function fails or a register misses its capture window, over all cycles, to 1.0 %. Largest ngspice step 5.0 ps.
- Worst path: OpenSTA's worst setup path at the check period, from the launching clock edge at the start flip-flop's CK pin (the clock source for a path from an input) to the endpoint's D pin; ngspice measures the same pins in the same run: in every cycle where the endpoint's D moves, from the launching edge to its last crossing before the next edge (a hazard counts: D has settled only after its last crossing), and keeps the latest. Power: report_power (leakage_power per input state, the switching OpenSTA adds, and the internal_power tables) against ngspice's average VDD power over the checked cycles. An SCL gate steers a constant tail current, so its supply power is almost all static; each internal_power value is the supply energy measured on its edge less 1/2 CL Vsup^2, so that internal plus switching is what the edge draws above the static current (char/internal_power.h). Limits: report_check_types -max_slew -max_capacitance lists every pin whose slew or load lies outside the Liberty's index (none expected).

| corner        | cells | STA Tmin (ps) | STA fmax (GHz) | ngspice fmax (GHz) | fmax err % | STA path (ps) | ngspice path (ps) | path err % | STA power (mW) | ngspice power (mW) | power err % | leakage err % |                     function | hold slack (ps) |
| ------------- | ----: | ------------: | -------------: | -----------------: | ---------: | ------------: | ----------------: | ---------: | -------------: | -----------------: | ----------: | ------------: | ---------------------------: | --------------: |
| tt_1p20V_25C  |    14 |         664.7 |          1.504 |              1.557 |       -3.3 |         508.8 |             489.8 |       +3.9 |          5.285 |              5.254 |        +0.6 |          +0.6 | pass (32 cycles at 731.2 ps) |           149.9 |
| ss_1p08V_125C |    14 |         712.1 |          1.404 |              1.410 |       -0.4 |         548.0 |             544.5 |       +0.6 |          4.755 |              4.660 |        +2.0 |          +2.0 | pass (32 cycles at 783.3 ps) |           157.1 |
| ff_1p32V_m40C |    14 |         638.9 |          1.565 |              1.636 |       -4.3 |         485.7 |             465.9 |       +4.2 |          5.813 |              5.797 |        +0.3 |          +0.3 | pass (32 cycles at 702.8 ps) |           140.2 |

## Per corner

- tt_1p20V_25C: worst setup path u7/CK rise -> u3/D rise (508.8 ps, slack 66.5 ps at 731.2 ps); worst hold path u9/CK rise -> u10/D fall (slack 149.9 ps); report_clock_min_period 664.7 ps; the endpoint moved in 19 of 32 cycles (latest in cycle 27, fall); function worst margin 86 % of Vswing/2; worst CK->Q at the check period 1.071 x its reference (cycle 0, u3/Q fall: CK->Q 158.1 ps = 1.071 x 147.6 ps); fmax bracket 642.4 / 636.1 ps, at the failing end: cycle 30, u3/Q rise: CK->Q 161.0 ps = 1.102 x 146.1 ps (more than 10 % pushout: missed its capture window); power: report_power 5.285 mW = leakage 5.285 + switching 0.000 + internal 0.000 (leakage alone against ngspice +0.6 %); pins outside max_transition / max_capacitance: 0; 201 s.
- ss_1p08V_125C: worst setup path u7/CK rise -> u3/D rise (548.0 ps, slack 71.2 ps at 783.3 ps); worst hold path u9/CK rise -> u10/D fall (slack 157.1 ps); report_clock_min_period 712.1 ps; the endpoint moved in 19 of 32 cycles (latest in cycle 27, fall); function worst margin 86 % of Vswing/2; worst CK->Q at the check period 1.067 x its reference (cycle 0, u3/Q fall: CK->Q 169.6 ps = 1.067 x 159.0 ps); fmax bracket 709.1 / 702.1 ps, at the failing end: cycle 30, u3/Q rise: CK->Q 174.6 ps = 1.108 x 157.5 ps (more than 10 % pushout: missed its capture window); power: report_power 4.755 mW = leakage 4.755 + switching 0.000 + internal 0.000 (leakage alone against ngspice +2.0 %); pins outside max_transition / max_capacitance: 0; 207 s.
- ff_1p32V_m40C: worst setup path u7/CK rise -> u3/D rise (485.7 ps, slack 63.9 ps at 702.8 ps); worst hold path u9/CK rise -> u10/D fall (slack 140.2 ps); report_clock_min_period 638.9 ps; the endpoint moved in 19 of 32 cycles (latest in cycle 27, fall); function worst margin 87 % of Vswing/2; worst CK->Q at the check period 1.067 x its reference (cycle 0, u3/Q fall: CK->Q 149.4 ps = 1.067 x 140.0 ps); fmax bracket 611.4 / 605.3 ps, at the failing end: cycle 30, u3/Q rise: CK->Q 153.5 ps = 1.107 x 138.6 ps (more than 10 % pushout: missed its capture window); power: report_power 5.813 mW = leakage 5.813 + switching 0.000 + internal 0.000 (leakage alone against ngspice +0.3 %); pins outside max_transition / max_capacitance: 0; 179 s.

## Outside the bounds

None.

## Cross-check: the divider's hand-off reading

`ebcml divider --variant r` (src/divider/) at the same corners: its latch ring timed by OpenSTA from the Liberty alone (time borrowing and the latches' min_pulse_width) and with the hand-off reading (an opening-edge setup per latch measured in ngspice and injected as clock uncertainty). This flow injects nothing; the column on the right is its library-alone error on this design.

| corner        | divider fmax err %, Liberty alone | divider fmax err %, hand-off | this design fmax err % |
| ------------- | --------------------------------: | ---------------------------: | ---------------------: |
| tt_1p20V_25C  |                              +2.5 |                         -2.4 |                   -3.3 |
| ss_1p08V_125C |                              +2.6 |                         -2.0 |                   -0.4 |
| ff_1p32V_m40C |                              +2.3 |                         -2.3 |                   -4.3 |
