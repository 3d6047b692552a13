# Design lfsr8: OpenSTA against ngspice on the same synthesized netlist

Written by `ebcml -j 3 design tests/cases/designs/lfsr8.v --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --lib-dir /tmp/fg2/libs` (src/design/). The RTL `tests/cases/designs/lfsr8.v` is mapped by Yosys onto our Liberty (tcl/design_synth.tcl: dfflibmap and abc with -liberty; the npn13G2 cells cml_*, the PMOS-load variants *_p, the follower buffers and the level shifter kept out by dont_use), the level pass inserts a level shifter scl_ls_r on every net feeding a lower-level pin (src/design/levels.h), and that one netlist is timed by OpenSTA (tcl/design.tcl: Liberty + SPEF + create_clock, set_clock_transition, set_input_transition, set_input_delay, set_load, set_propagated_clock; nothing else) and expanded to transistor level for ngspice (decks/design.sp: every cell's netlist from cells/, one tail-bias source per cell type at the Liberty's Sizer::library_bias, the SPEF's wires, a differential clock at the lower levels, the registers' RTL initial values as .ic). Every number below is from this run.

- Netlist: 14 cells after the level pass, 3 of them level shifters (8 scl_dff_r, 3 scl_ls_r, 3 scl_xor2_r).
- Wires (SPEF and deck alike): per net and side, 1 fF at the driver + 1 fF per load pin; 10 ohm from the driver to each load pin, each side.
- Stimulus: clock transition 20.0 ps (20-80 %), inputs 20.0 ps transition 30.0 ps after each rising edge (set_input_delay), outputs loaded with 5 fF per side (set_load); 24 cycles of pseudo-random input vectors, the same in Icarus Verilog (tcl/design_tb.v) and ngspice.
- Function: every output just before every capturing edge must have the RTL's sign and at least 50 % of its full level Vswing/2 (a register still on its way has missed its capture window); checked at 1.10 x OpenSTA's minimum period. Capture windows: a register misses its window when its CK->Q exceeds 1.10 x its own CK->Q (same edge direction) at 2.0 x the minimum period, the 10 % pushout that defines every setup in our Liberty. ngspice fmax: geometric bisection on the period until the function fails or a register misses its capture window, over all cycles, to 1.0 %. Largest ngspice step 5.0 ps.
- Worst path: OpenSTA's worst setup path at the check period, from the launching clock edge at the start flip-flop's CK pin (the clock source for a path from an input) to the endpoint's D pin; ngspice measures the same pins in the same run: in every cycle where the endpoint's D moves, from the launching edge to its last crossing before the next edge (a hazard counts: D has settled only after its last crossing), and keeps the latest. Power: report_power (the Liberty's cell_leakage_power = Vsup x tail currents, plus switching) against ngspice's average VDD power over the checked cycles. An SCL gate steers a constant tail current, so its supply power is static: the leakage term carries it, and the switching term OpenSTA adds (C V^2 f per net, at its default activity) has no counterpart in the circuit; the Liberty has no internal_power yet (issue 11).

| corner        | cells | STA Tmin (ps) | STA fmax (GHz) | ngspice fmax (GHz) | fmax err % | STA path (ps) | ngspice path (ps) | path err % | STA power (mW) | ngspice power (mW) | power err % | leakage err % |                     function | hold slack (ps) |
| ------------- | ----: | ------------: | -------------: | -----------------: | ---------: | ------------: | ----------------: | ---------: | -------------: | -----------------: | ----------: | ------------: | ---------------------------: | --------------: |
| tt_1p20V_25C  |    14 |         646.4 |          1.547 |              1.733 |      -10.7 |         491.7 |             470.1 |       +4.6 |          5.280 |              5.253 |        +0.5 |          +0.5 | pass (24 cycles at 711.0 ps) |           148.7 |
| ss_1p08V_125C |    14 |         693.8 |          1.441 |              1.583 |       -9.0 |         530.1 |             518.5 |       +2.2 |          4.752 |              4.658 |        +2.0 |          +2.0 | pass (24 cycles at 763.2 ps) |           156.9 |
| ff_1p32V_m40C |    14 |         621.2 |          1.610 |              1.822 |      -11.6 |         468.9 |             448.5 |       +4.6 |          5.808 |              5.796 |        +0.2 |          +0.2 | pass (24 cycles at 683.3 ps) |           138.0 |

## Per corner

- tt_1p20V_25C: worst setup path u7/CK rise -> u3/D rise (491.7 ps, slack 64.7 ps at 711.0 ps); worst hold path u9/CK rise -> u10/D rise (slack 148.7 ps); report_clock_min_period 646.4 ps; the endpoint moved in 14 of 24 cycles (latest in cycle 10, fall); function worst margin 85 % of Vswing/2; worst CK->Q at the check period 1.066 x its reference (cycle 0, u3/Q fall: CK->Q 158.1 ps = 1.066 x 148.3 ps); fmax bracket 576.9 / 571.2 ps, at the failing end: cycle 3, u3/Q rise: CK->Q 160.9 ps = 1.103 x 145.9 ps (more than 10 % pushout: missed its capture window); power: report_power 5.280 mW = leakage 5.280 + switching 0.000 + internal 0.000 (leakage alone against ngspice +0.5 %); 689 s.
- ss_1p08V_125C: worst setup path u7/CK rise -> u3/D rise (530.1 ps, slack 69.4 ps at 763.2 ps); worst hold path u9/CK rise -> u10/D rise (slack 156.9 ps); report_clock_min_period 693.8 ps; the endpoint moved in 14 of 24 cycles (latest in cycle 10, fall); function worst margin 85 % of Vswing/2; worst CK->Q at the check period 1.062 x its reference (cycle 0, u3/Q fall: CK->Q 169.6 ps = 1.062 x 159.7 ps); fmax bracket 631.7 / 625.5 ps, at the failing end: cycle 3, u3/Q rise: CK->Q 173.4 ps = 1.103 x 157.3 ps (more than 10 % pushout: missed its capture window); power: report_power 4.752 mW = leakage 4.752 + switching 0.000 + internal 0.000 (leakage alone against ngspice +2.0 %); 687 s.
- ff_1p32V_m40C: worst setup path u7/CK rise -> u3/D rise (468.9 ps, slack 62.1 ps at 683.3 ps); worst hold path u9/CK rise -> u10/D rise (slack 138.0 ps); report_clock_min_period 621.2 ps; the endpoint moved in 14 of 24 cycles (latest in cycle 10, fall); function worst margin 86 % of Vswing/2; worst CK->Q at the check period 1.062 x its reference (cycle 0, u3/Q fall: CK->Q 149.4 ps = 1.062 x 140.6 ps); fmax bracket 549.0 / 543.5 ps, at the failing end: cycle 3, u3/Q rise: CK->Q 153.3 ps = 1.107 x 138.4 ps (more than 10 % pushout: missed its capture window); power: report_power 5.808 mW = leakage 5.808 + switching 0.000 + internal 0.000 (leakage alone against ngspice +0.2 %); 684 s.

## Outside the bounds

- tt_1p20V_25C fmax: -10.7 % (bound 10 %)
- ff_1p32V_m40C fmax: -11.6 % (bound 10 %)

## Cross-check: the divider's hand-off reading

`ebcml divider --variant r` (src/divider/) at the same corners: its latch ring timed by OpenSTA from the Liberty alone (time borrowing) and with the hand-off reading (an opening-edge setup per latch measured in ngspice and injected as clock uncertainty). This flow injects nothing; the column on the right is its library-alone error on this design.

| corner        | divider fmax err %, Liberty alone | divider fmax err %, hand-off | this design fmax err % |
| ------------- | --------------------------------: | ---------------------------: | ---------------------: |
| tt_1p20V_25C  |                             +71.0 |                         -3.2 |                  -10.7 |
| ss_1p08V_125C |                             +74.7 |                         -2.6 |                   -9.0 |
| ff_1p32V_m40C |                             +72.6 |                         -2.5 |                  -11.6 |
