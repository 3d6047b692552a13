# Design lfsr8: OpenSTA against ngspice on the same synthesized netlist

Source tree: `2a4b46b` (the commit; -dirty when a tracked file outside reports/ and samples/ differs from it).

Written by `ebcml -j 2 design tests/cases/designs/lfsr8.v --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --cycles 32` (src/design/). The RTL `tests/cases/designs/lfsr8.v` is mapped by Yosys onto our Liberty (tcl/design_synth.tcl: dfflibmap and abc with -liberty; the npn13G2 cells cml_*, the PMOS-load variants *_p, the follower buffers and the level shifter kept out by dont_use), the level pass inserts a level shifter scl_ls_r on every net feeding a lower-level pin (src/design/levels.h), and that one netlist is timed by OpenSTA (tcl/design.tcl: Liberty + SPEF + create_clock, set_clock_transition, set_input_transition, set_input_delay, set_load, set_propagated_clock, set_timing_derate; nothing else, every value from spec/timing.yaml) and expanded to transistor level for ngspice (decks/design.sp: every cell's netlist from cells/, one tail-bias source per cell type at the Liberty's Sizer::library_bias, the SPEF's wires, a differential clock at the lower levels, the registers' RTL initial values as .ic). Every number below is from this run.

- Netlist: 14 cells after the level pass, 3 of them level shifters (8 scl_dff_r, 3 scl_ls_r, 3 scl_xor2_r).
- Wires (SPEF and deck alike, spec/timing.yaml: Metal2 0.2 um wide, R and C from the kit's tech LEF) at tt_1p20V_25C, ss_1p08V_125C, ff_1p32V_m40C: per net and side, 0.09302 fF/um x (10 um + 10 um per load pin) at the driver, and 0.515 ohm/um x 20 um + 2 vias of 20 ohm = 50.3 ohm from the driver to each load pin (RC corner typ).
- Stimulus (spec/timing.yaml): clock transition 20.0 ps (20-80 %), inputs 20.0 ps transition 30.0 ps after each rising edge (set_input_delay), no set_output_delay, outputs loaded with 5 fF per side (set_load), derates early 1 / late 1; 32 cycles (no data input: 32 of the 255 cycles of the outputs' sequence; a path that first changes an output later is timed by OpenSTA but not run here, `--cycles 255` runs it all), the same in Icarus Verilog (tcl/design_tb.v) and ngspice.
- Function: every output just before every capturing edge must have the RTL's sign and at least 50 % of its full level Vswing/2 (a register still on its way has missed its capture window); checked at 1.10 x OpenSTA's minimum period. Capture windows: a register misses its window when its CK->Q exceeds 1.10 x its own CK->Q (same edge direction) at 2.0 x the minimum period, the 10 % pushout that defines every setup in our Liberty. ngspice fmax: geometric bisection on the period until the function fails or a register misses its capture window, over all cycles, to 1.0 %. Largest ngspice step 5.0 ps.
- Worst path: OpenSTA's worst setup path at the check period, from the launching clock edge at the start flip-flop's CK pin (the clock source for a path from an input) to the endpoint's D pin; ngspice measures the same pins in the same run: in every cycle where the endpoint's D moves, from the launching edge to its last crossing before the next edge (a hazard counts: D has settled only after its last crossing), and keeps the latest. Power: report_power (leakage_power per input state, the switching OpenSTA adds, and the internal_power tables) against ngspice's average VDD power over the checked cycles. An SCL gate steers a constant tail current, so its supply power is almost all static; each internal_power value is the supply energy measured on its edge less 1/2 CL Vsup^2, so that internal plus switching is what the edge draws above the static current (char/internal_power.h). Limits: report_check_types -max_slew -max_capacitance lists every pin whose slew or load lies outside the Liberty's index (none expected).

| corner        | cells | STA Tmin (ps) | STA fmax (GHz) | ngspice fmax (GHz) | fmax err % | STA path (ps) | ngspice path (ps) | path err % | STA power (mW) | ngspice power (mW) | power err % | leakage err % |                     function | hold slack (ps) |
| ------------- | ----: | ------------: | -------------: | -----------------: | ---------: | ------------: | ----------------: | ---------: | -------------: | -----------------: | ----------: | ------------: | ---------------------------: | --------------: |
| tt_1p20V_25C  |    14 |         668.6 |          1.496 |              1.547 |       -3.3 |         511.5 |             493.3 |       +3.7 |          5.285 |              5.253 |        +0.6 |          +0.6 | pass (32 cycles at 735.5 ps) |           150.3 |
| ss_1p08V_125C |    14 |         716.0 |          1.397 |              1.403 |       -0.4 |         550.6 |             547.9 |       +0.5 |          4.755 |              4.658 |        +2.1 |          +2.1 | pass (32 cycles at 787.6 ps) |           157.5 |
| ff_1p32V_m40C |    14 |         643.1 |          1.555 |              1.625 |       -4.3 |         488.7 |             469.7 |       +4.0 |          5.813 |              5.796 |        +0.3 |          +0.3 | pass (32 cycles at 707.4 ps) |           140.6 |

### Dynamic power

About all of an SCL design's supply power is static (the tails), so the total above would hardly see a wrong internal_power. Here the dynamic part alone. ngspice: the check run's average supply power less the static power of the states it visits, measured as the Liberty's leakage_power is (the supply power of a held state, 2000.0 ps after its last edge, averaged over the last quarter of that): the same deck with the clock slowed to hold each half period's state that long (or one check period where that is longer), each half period's supply power averaged over that window and the half periods averaged, as the check run spends half a period in each. The supply does not settle within that hold (it is still falling 8 ns after an edge): the drift column is the largest change between the window's two halves; a longer hold would call less of the power static than the Liberty does. report_power weights the Liberty's leakage_power by the time in each state, and its internal_power is the supply energy of an edge above the static current less 1/2 C Vsup^2, the switching energy OpenSTA adds back. OpenSTA: report_power at the check period with the check run's activities (tcl/design_power.tcl): every net's crossings per cycle and time high at its driver, set with set_power_activity on the driving pin or input port, the clock two edges per period at duty 0.5. Error: OpenSTA's internal + switching against ngspice's dynamic power, % of its magnitude (bound 10 %, both sides); static err: OpenSTA's leakage with the run's duties against ngspice's static power.

| corner        | ngspice total (uW) | ngspice static (uW) | static drift (uW) | ngspice dynamic (uW) | STA leakage (uW) | STA internal (uW) | STA switching (uW) | STA internal + switching (uW) | dynamic err % | static err % |
| ------------- | -----------------: | ------------------: | ----------------: | -------------------: | ---------------: | ----------------: | -----------------: | ----------------------------: | ------------: | -----------: |
| tt_1p20V_25C  |            5252.63 |             5284.74 |             -2.12 |               -32.10 |          5285.01 |           -260.34 |             259.50 |                         -0.84 |         +97.4 |         +0.0 |
| ss_1p08V_125C |            4658.28 |             4716.89 |             -2.71 |               -58.61 |          4755.22 |           -197.10 |             187.16 |                         -9.94 |         +83.0 |         +0.8 |
| ff_1p32V_m40C |            5795.90 |             5824.47 |             -1.84 |               -28.57 |          5813.15 |           -340.27 |             344.48 |                          4.21 |        +114.7 |         -0.2 |

## Per corner

- tt_1p20V_25C: worst setup path u7/CK rise -> u3/D rise (511.5 ps, slack 66.9 ps at 735.5 ps); worst hold path u9/CK rise -> u10/D fall (slack 150.3 ps); report_clock_min_period 668.6 ps; the endpoint moved in 19 of 32 cycles (latest in cycle 27, fall); function worst margin 86 % of Vswing/2; worst CK->Q at the check period 1.071 x its reference (cycle 0, u3/Q fall: CK->Q 157.8 ps = 1.071 x 147.3 ps); fmax bracket 646.2 / 639.8 ps, at the failing end: cycle 30, u3/Q rise: CK->Q 160.7 ps = 1.102 x 145.8 ps (more than 10 % pushout: missed its capture window); power: report_power 5.285 mW = leakage 5.285 + switching 0.000 + internal 0.000 (leakage alone against ngspice +0.6 %); pins outside max_transition / max_capacitance: 0; 430 s.
- ss_1p08V_125C: worst setup path u7/CK rise -> u3/D rise (550.6 ps, slack 71.6 ps at 787.6 ps); worst hold path u9/CK rise -> u10/D fall (slack 157.5 ps); report_clock_min_period 715.9 ps; the endpoint moved in 19 of 32 cycles (latest in cycle 27, fall); function worst margin 86 % of Vswing/2; worst CK->Q at the check period 1.067 x its reference (cycle 0, u3/Q fall: CK->Q 169.4 ps = 1.067 x 158.8 ps); fmax bracket 713.0 / 705.9 ps, at the failing end: cycle 30, u3/Q rise: CK->Q 174.4 ps = 1.108 x 157.3 ps (more than 10 % pushout: missed its capture window); power: report_power 4.755 mW = leakage 4.755 + switching 0.000 + internal 0.000 (leakage alone against ngspice +2.1 %); pins outside max_transition / max_capacitance: 0; 449 s.
- ff_1p32V_m40C: worst setup path u7/CK rise -> u3/D rise (488.7 ps, slack 64.3 ps at 707.4 ps); worst hold path u9/CK rise -> u10/D fall (slack 140.6 ps); report_clock_min_period 643.0 ps; the endpoint moved in 19 of 32 cycles (latest in cycle 27, fall); function worst margin 87 % of Vswing/2; worst CK->Q at the check period 1.067 x its reference (cycle 0, u3/Q fall: CK->Q 149.0 ps = 1.067 x 139.7 ps); fmax bracket 615.4 / 609.3 ps, at the failing end: cycle 30, u3/Q rise: CK->Q 153.2 ps = 1.108 x 138.3 ps (more than 10 % pushout: missed its capture window); power: report_power 5.813 mW = leakage 5.813 + switching 0.000 + internal 0.000 (leakage alone against ngspice +0.3 %); pins outside max_transition / max_capacitance: 0; 105 s.

## Outside the bounds

- tt_1p20V_25C dynamic power (internal + switching): +97.4 % (bound 10 %)
- ss_1p08V_125C dynamic power (internal + switching): +83.0 % (bound 10 %)
- ff_1p32V_m40C dynamic power (internal + switching): +114.7 % (bound 10 %)

## Cross-check: the divider's hand-off reading

`ebcml divider --variant r` (src/divider/) at the same corners: its latch ring timed by OpenSTA from the Liberty alone (time borrowing and the latches' min_pulse_width) and with the hand-off reading (an opening-edge setup per latch measured in ngspice and injected as clock uncertainty). This flow injects nothing; the column on the right is its library-alone error on this design.

| corner        | divider fmax err %, Liberty alone | divider fmax err %, hand-off | this design fmax err % |
| ------------- | --------------------------------: | ---------------------------: | ---------------------: |
| tt_1p20V_25C  |                              +2.7 |                         -2.8 |                   -3.3 |
| ss_1p08V_125C |                              +2.8 |                         -2.5 |                   -0.4 |
| ff_1p32V_m40C |                              +2.9 |                         -2.7 |                   -4.3 |
