# Design lfsr8: OpenSTA against ngspice on the same synthesized netlist

Written by `ebcml -j 3 design tests/cases/designs/lfsr8.v --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --lib-dir /tmp/ebcml-work-design/lib` (src/design/). The RTL `tests/cases/designs/lfsr8.v` is mapped by Yosys onto our Liberty (tcl/design_synth.tcl: dfflibmap and abc with -liberty; the npn13G2 cells cml_*, the PMOS-load variants *_p, the follower buffers and the level shifter kept out by dont_use), the level pass inserts a level shifter scl_ls_r on every net feeding a lower-level pin (src/design/levels.h), and that one netlist is timed by OpenSTA (tcl/design.tcl: Liberty + SPEF + create_clock, set_clock_transition, set_input_transition, set_input_delay, set_load, set_propagated_clock; nothing else) and expanded to transistor level for ngspice (decks/design.sp: every cell's netlist from cells/, one tail-bias source per cell type at the Liberty's Sizer::library_bias, the SPEF's wires, a differential clock at the lower levels, the registers' RTL initial values as .ic). Every number below is from this run.

- Netlist: 14 cells after the level pass, 3 of them level shifters (8 scl_dff_r, 3 scl_ls_r, 3 scl_xor2_r).
- Wires (SPEF and deck alike): per net and side, 1 fF at the driver + 1 fF per load pin; 10 ohm from the driver to each load pin, each side.
- Stimulus: clock transition 20.0 ps (20-80 %), inputs 20.0 ps transition 30.0 ps after each rising edge (set_input_delay), outputs loaded with 5 fF per side (set_load); 24 cycles of pseudo-random input vectors, the same in Icarus Verilog (tcl/design_tb.v) and ngspice.
- Function: every output just before every capturing edge must have the RTL's sign and at least 50 % of its full level Vswing/2 (a register still on its way has missed its capture window); checked at 1.10 x OpenSTA's minimum period. Capture windows: a register misses its window when its CK->Q exceeds 1.10 x its own CK->Q (same edge direction) at 2.0 x the minimum period, the 10 % pushout that defines every setup in our Liberty. ngspice fmax: geometric bisection on the period until the function fails or a register misses its capture window, over all cycles, to 1.0 %. Largest ngspice step 5.0 ps.
- Worst path: OpenSTA's worst setup path at the check period, from the launching clock edge at the start flip-flop's CK pin (the clock source for a path from an input) to the endpoint's D pin; ngspice measures the same pins in the same run: in every cycle where the endpoint's D moves, from the launching edge to its last crossing before the next edge (a hazard counts: D has settled only after its last crossing), and keeps the latest. Power: report_power (the Liberty's cell_leakage_power = Vsup x tail currents, plus switching) against ngspice's average VDD power over the checked cycles. An SCL gate steers a constant tail current, so its supply power is static: the leakage term carries it, and the switching term OpenSTA adds (C V^2 f per net, at its default activity) has no counterpart in the circuit; the Liberty has no internal_power yet (issue 11).

| corner        | cells | STA Tmin (ps) | STA fmax (GHz) | ngspice fmax (GHz) | fmax err % | STA path (ps) | ngspice path (ps) | path err % | STA power (mW) | ngspice power (mW) | power err % | leakage err % |                     function | hold slack (ps) |
| ------------- | ----: | ------------: | -------------: | -----------------: | ---------: | ------------: | ----------------: | ---------: | -------------: | -----------------: | ----------: | ------------: | ---------------------------: | --------------: |
| tt_1p20V_25C  |    14 |         692.9 |          1.443 |              1.666 |      -13.4 |         538.2 |             529.0 |       +1.7 |          5.280 |              5.260 |        +0.4 |          +0.4 | pass (24 cycles at 762.2 ps) |           148.7 |
| ss_1p08V_125C |    14 |         744.7 |          1.343 |              1.519 |      -11.6 |         581.0 |             580.6 |       +0.1 |          4.752 |              4.683 |        +1.5 |          +1.5 | pass (24 cycles at 819.2 ps) |           156.9 |
| ff_1p32V_m40C |    14 |         666.4 |          1.501 |              1.732 |      -13.4 |         514.1 |             504.2 |       +2.0 |          5.808 |              5.801 |        +0.1 |          +0.1 | pass (24 cycles at 733.1 ps) |           138.0 |

## Per corner

- tt_1p20V_25C: worst setup path u7/CK rise -> u3/D rise (538.2 ps, slack 69.3 ps at 762.2 ps); worst hold path u9/CK rise -> u10/D rise (slack 148.7 ps); report_clock_min_period 692.9 ps; the endpoint moved in 15 of 24 cycles (latest in cycle 10, fall); function worst margin 88 % of Vswing/2; worst CK->Q at the check period 1.062 x its reference (cycle 0, u3/Q fall: CK->Q 158.1 ps = 1.062 x 148.8 ps); fmax bracket 600.2 / 594.3 ps, at the failing end: cycle 3, u3/Q rise: CK->Q 162.7 ps = 1.111 x 146.5 ps (more than 10 % pushout: missed its capture window); power: report_power 5.280 mW = leakage 5.280 + switching 0.000 + internal 0.000 (leakage alone against ngspice +0.4 %); 565 s.
- ss_1p08V_125C: worst setup path u7/CK rise -> u3/D rise (581.0 ps, slack 74.5 ps at 819.2 ps); worst hold path u9/CK rise -> u10/D rise (slack 156.9 ps); report_clock_min_period 744.7 ps; the endpoint moved in 15 of 24 cycles (latest in cycle 10, fall); function worst margin 87 % of Vswing/2; worst CK->Q at the check period 1.058 x its reference (cycle 0, u3/Q fall: CK->Q 169.6 ps = 1.058 x 160.3 ps); fmax bracket 658.1 / 651.6 ps, at the failing end: cycle 3, u3/Q rise: CK->Q 174.3 ps = 1.103 x 158.0 ps (more than 10 % pushout: missed its capture window); power: report_power 4.752 mW = leakage 4.752 + switching 0.000 + internal 0.000 (leakage alone against ngspice +1.5 %); 572 s.
- ff_1p32V_m40C: worst setup path u7/CK rise -> u3/D rise (514.1 ps, slack 66.6 ps at 733.1 ps); worst hold path u9/CK rise -> u10/D rise (slack 138.0 ps); report_clock_min_period 666.4 ps; the endpoint moved in 16 of 24 cycles (latest in cycle 10, fall); function worst margin 88 % of Vswing/2; worst CK->Q at the check period 1.059 x its reference (cycle 0, u3/Q fall: CK->Q 149.4 ps = 1.059 x 141.1 ps); fmax bracket 577.3 / 571.6 ps, at the failing end: cycle 3, u3/Q rise: CK->Q 153.3 ps = 1.103 x 139.0 ps (more than 10 % pushout: missed its capture window); power: report_power 5.808 mW = leakage 5.808 + switching 0.000 + internal 0.000 (leakage alone against ngspice +0.1 %); 563 s.

## Outside the bounds

- tt_1p20V_25C fmax: -13.4 % (bound 10 %)
- ss_1p08V_125C fmax: -11.6 % (bound 10 %)
- ff_1p32V_m40C fmax: -13.4 % (bound 10 %)

## Cross-check: the divider's hand-off reading

`ebcml divider --variant r` (src/divider/) at the same corners: its latch ring timed by OpenSTA from the Liberty alone (time borrowing) and with the hand-off reading (an opening-edge setup per latch measured in ngspice and injected as clock uncertainty). This flow injects nothing; the column on the right is its library-alone error on this design.

| corner        | divider fmax err %, Liberty alone | divider fmax err %, hand-off | this design fmax err % |
| ------------- | --------------------------------: | ---------------------------: | ---------------------: |
| tt_1p20V_25C  |                             +71.0 |                         -3.2 |                  -13.4 |
| ss_1p08V_125C |                             +74.7 |                         -2.6 |                  -11.6 |
| ff_1p32V_m40C |                             +72.6 |                         -2.5 |                  -13.4 |
