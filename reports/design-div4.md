# Design div4: OpenSTA against ngspice on the same synthesized netlist

Source tree: `2a4b46b` (the commit; -dirty when a tracked file outside reports/ and samples/ differs from it).

Written by `ebcml -j 2 design tests/cases/designs/div4.v --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C` (src/design/). The RTL `tests/cases/designs/div4.v` is mapped by Yosys onto our Liberty (tcl/design_synth.tcl: dfflibmap and abc with -liberty; the npn13G2 cells cml_*, the PMOS-load variants *_p, the follower buffers and the level shifter kept out by dont_use), the level pass inserts a level shifter scl_ls_r on every net feeding a lower-level pin (src/design/levels.h), and that one netlist is timed by OpenSTA (tcl/design.tcl: Liberty + SPEF + create_clock, set_clock_transition, set_input_transition, set_input_delay, set_load, set_propagated_clock, set_timing_derate; nothing else, every value from spec/timing.yaml) and expanded to transistor level for ngspice (decks/design.sp: every cell's netlist from cells/, one tail-bias source per cell type at the Liberty's Sizer::library_bias, the SPEF's wires, a differential clock at the lower levels, the registers' RTL initial values as .ic). Every number below is from this run.

- Netlist: 3 cells after the level pass, 0 of them level shifters (2 scl_dff_r, 1 scl_inv_r).
- Wires (SPEF and deck alike, spec/timing.yaml: Metal2 0.2 um wide, R and C from the kit's tech LEF) at tt_1p20V_25C, ss_1p08V_125C, ff_1p32V_m40C: per net and side, 0.09302 fF/um x (10 um + 10 um per load pin) at the driver, and 0.515 ohm/um x 20 um + 2 vias of 20 ohm = 50.3 ohm from the driver to each load pin (RC corner typ).
- Stimulus (spec/timing.yaml): clock transition 20.0 ps (20-80 %), inputs 20.0 ps transition 30.0 ps after each rising edge (set_input_delay), no set_output_delay, outputs loaded with 5 fF per side (set_load), derates early 1 / late 1; 24 cycles (no data input: the outputs' whole sequence, 4 cycles before it repeats), the same in Icarus Verilog (tcl/design_tb.v) and ngspice.
- Function: every output just before every capturing edge must have the RTL's sign and at least 50 % of its full level Vswing/2 (a register still on its way has missed its capture window); checked at 1.10 x OpenSTA's minimum period. Capture windows: a register misses its window when its CK->Q exceeds 1.10 x its own CK->Q (same edge direction) at 2.0 x the minimum period, the 10 % pushout that defines every setup in our Liberty. ngspice fmax: geometric bisection on the period until the function fails or a register misses its capture window, over all cycles, to 1.0 %. Largest ngspice step 5.0 ps.
- Worst path: OpenSTA's worst setup path at the check period, from the launching clock edge at the start flip-flop's CK pin (the clock source for a path from an input) to the endpoint's D pin; ngspice measures the same pins in the same run: in every cycle where the endpoint's D moves, from the launching edge to its last crossing before the next edge (a hazard counts: D has settled only after its last crossing), and keeps the latest. Power: report_power (leakage_power per input state, the switching OpenSTA adds, and the internal_power tables) against ngspice's average VDD power over the checked cycles. An SCL gate steers a constant tail current, so its supply power is almost all static; each internal_power value is the supply energy measured on its edge less 1/2 CL Vsup^2, so that internal plus switching is what the edge draws above the static current (char/internal_power.h). Limits: report_check_types -max_slew -max_capacitance lists every pin whose slew or load lies outside the Liberty's index (none expected).

| corner        | cells | STA Tmin (ps) | STA fmax (GHz) | ngspice fmax (GHz) | fmax err % | STA path (ps) | ngspice path (ps) | path err % | STA power (mW) | ngspice power (mW) | power err % | leakage err % |                     function | hold slack (ps) |
| ------------- | ----: | ------------: | -------------: | -----------------: | ---------: | ------------: | ----------------: | ---------: | -------------: | -----------------: | ----------: | ------------: | ---------------------------: | --------------: |
| tt_1p20V_25C  |     3 |         378.0 |          2.645 |              2.502 |       +5.7 |         220.9 |             215.7 |       +2.4 |          1.201 |              1.188 |        +1.1 |          +1.1 | pass (24 cycles at 415.8 ps) |           150.3 |
| ss_1p08V_125C |     3 |         401.2 |          2.492 |              2.335 |       +6.8 |         235.6 |             232.1 |       +1.5 |          1.081 |              1.062 |        +1.8 |          +1.8 | pass (24 cycles at 441.3 ps) |           157.5 |
| ff_1p32V_m40C |     3 |         365.8 |          2.734 |              2.586 |       +5.7 |         211.4 |             205.7 |       +2.8 |          1.321 |              1.310 |        +0.9 |          +0.9 | pass (24 cycles at 402.4 ps) |           140.6 |

### Dynamic power

About all of an SCL design's supply power is static (the tails), so the total above would hardly see a wrong internal_power. Here the dynamic part alone. ngspice: the check run's average supply power less the static power of the states it visits, measured as the Liberty's leakage_power is (the supply power of a held state, 2000.0 ps after its last edge, averaged over the last quarter of that): the same deck with the clock slowed to hold each half period's state that long (or one check period where that is longer), each half period's supply power averaged over that window and the half periods averaged, as the check run spends half a period in each. The supply does not settle within that hold (it is still falling 8 ns after an edge): the drift column is the largest change between the window's two halves; a longer hold would call less of the power static than the Liberty does. report_power weights the Liberty's leakage_power by the time in each state, and its internal_power is the supply energy of an edge above the static current less 1/2 C Vsup^2, the switching energy OpenSTA adds back. OpenSTA: report_power at the check period with the check run's activities (tcl/design_power.tcl): every net's crossings per cycle and time high at its driver, set with set_power_activity on the driving pin or input port, the clock two edges per period at duty 0.5. Error: OpenSTA's internal + switching against ngspice's dynamic power, % of its magnitude (bound 10 %, both sides); static err: OpenSTA's leakage with the run's duties against ngspice's static power.

| corner        | ngspice total (uW) | ngspice static (uW) | static drift (uW) | ngspice dynamic (uW) | STA leakage (uW) | STA internal (uW) | STA switching (uW) | STA internal + switching (uW) | dynamic err % | static err % |
| ------------- | -----------------: | ------------------: | ----------------: | -------------------: | ---------------: | ----------------: | -----------------: | ----------------------------: | ------------: | -----------: |
| tt_1p20V_25C  |            1188.48 |             1201.61 |             -0.39 |               -13.13 |          1201.26 |            -89.19 |              91.57 |                          2.38 |        +118.1 |         -0.0 |
| ss_1p08V_125C |            1061.70 |             1081.19 |             -0.43 |               -19.49 |          1080.84 |            -67.42 |              66.40 |                         -1.02 |         +94.8 |         -0.0 |
| ff_1p32V_m40C |            1309.93 |             1321.54 |             -0.35 |               -11.61 |          1321.22 |           -116.05 |             121.19 |                          5.14 |        +144.3 |         -0.0 |

## Per corner

- tt_1p20V_25C: worst setup path u2/CK rise -> u1/D rise (220.9 ps, slack 37.8 ps at 415.8 ps); worst hold path u1/CK rise -> u2/D fall (slack 150.3 ps); report_clock_min_period 378.0 ps; the endpoint moved in 12 of 24 cycles (latest in cycle 7, rise); function worst margin 66 % of Vswing/2; worst CK->Q at the check period 1.082 x its reference (cycle 0, u1/Q rise: CK->Q 157.1 ps = 1.082 x 145.1 ps); fmax bracket 399.6 / 395.6 ps, at the failing end: cycle 6, u1/Q fall: CK->Q 157.2 ps = 1.101 x 142.7 ps (more than 10 % pushout: missed its capture window); power: report_power 1.201 mW = leakage 1.201 + switching 0.000 + internal 0.000 (leakage alone against ngspice +1.1 %); pins outside max_transition / max_capacitance: 0; 87 s.
- ss_1p08V_125C: worst setup path u2/CK rise -> u1/D rise (235.6 ps, slack 40.1 ps at 441.3 ps); worst hold path u1/CK rise -> u2/D fall (slack 157.5 ps); report_clock_min_period 401.2 ps; the endpoint moved in 12 of 24 cycles (latest in cycle 23, rise); function worst margin 64 % of Vswing/2; worst CK->Q at the check period 1.079 x its reference (cycle 0, u1/Q rise: CK->Q 168.7 ps = 1.079 x 156.3 ps); fmax bracket 428.3 / 424.1 ps, at the failing end: cycle 2, u1/Q fall: CK->Q 169.8 ps = 1.104 x 153.8 ps (more than 10 % pushout: missed its capture window); power: report_power 1.081 mW = leakage 1.081 + switching 0.000 + internal 0.000 (leakage alone against ngspice +1.8 %); pins outside max_transition / max_capacitance: 0; 86 s.
- ff_1p32V_m40C: worst setup path u2/CK rise -> u1/D rise (211.4 ps, slack 36.6 ps at 402.4 ps); worst hold path u1/CK rise -> u2/D fall (slack 140.6 ps); report_clock_min_period 365.7 ps; the endpoint moved in 12 of 24 cycles (latest in cycle 9, fall); function worst margin 68 % of Vswing/2; worst CK->Q at the check period 1.078 x its reference (cycle 0, u1/Q rise: CK->Q 148.4 ps = 1.078 x 137.6 ps); fmax bracket 386.7 / 382.8 ps, at the failing end: cycle 6, u1/Q fall: CK->Q 149.1 ps = 1.100 x 135.5 ps (more than 10 % pushout: missed its capture window); power: report_power 1.321 mW = leakage 1.321 + switching 0.000 + internal 0.000 (leakage alone against ngspice +0.9 %); pins outside max_transition / max_capacitance: 0; 52 s.

## Outside the bounds

- tt_1p20V_25C dynamic power (internal + switching): +118.1 % (bound 10 %)
- ss_1p08V_125C dynamic power (internal + switching): +94.8 % (bound 10 %)
- ff_1p32V_m40C dynamic power (internal + switching): +144.3 % (bound 10 %)

## Cross-check: the divider's hand-off reading

`ebcml divider --variant r` (src/divider/) at the same corners: its latch ring timed by OpenSTA from the Liberty alone (time borrowing and the latches' min_pulse_width) and with the hand-off reading (an opening-edge setup per latch measured in ngspice and injected as clock uncertainty). This flow injects nothing; the column on the right is its library-alone error on this design.

| corner        | divider fmax err %, Liberty alone | divider fmax err %, hand-off | this design fmax err % |
| ------------- | --------------------------------: | ---------------------------: | ---------------------: |
| tt_1p20V_25C  |                              +2.7 |                         -2.8 |                   +5.7 |
| ss_1p08V_125C |                              +2.8 |                         -2.5 |                   +6.8 |
| ff_1p32V_m40C |                              +2.9 |                         -2.7 |                   +5.7 |
