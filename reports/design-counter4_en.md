# Design counter4_en: OpenSTA against ngspice on the same synthesized netlist

Source tree: `2a4b46b` (the commit; -dirty when a tracked file outside reports/ and samples/ differs from it).

Written by `ebcml -j 2 design tests/cases/designs/counter4_en.v --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C` (src/design/). The RTL `tests/cases/designs/counter4_en.v` is mapped by Yosys onto our Liberty (tcl/design_synth.tcl: dfflibmap and abc with -liberty; the npn13G2 cells cml_*, the PMOS-load variants *_p, the follower buffers and the level shifter kept out by dont_use), the level pass inserts a level shifter scl_ls_r on every net feeding a lower-level pin (src/design/levels.h), and that one netlist is timed by OpenSTA (tcl/design.tcl: Liberty + SPEF + create_clock, set_clock_transition, set_input_transition, set_input_delay, set_load, set_propagated_clock, set_timing_derate; nothing else, every value from spec/timing.yaml) and expanded to transistor level for ngspice (decks/design.sp: every cell's netlist from cells/, one tail-bias source per cell type at the Liberty's Sizer::library_bias, the SPEF's wires, a differential clock at the lower levels, the registers' RTL initial values as .ic). Every number below is from this run.

- Netlist: 15 cells after the level pass, 4 of them level shifters (3 scl_and2_r, 4 scl_dff_r, 4 scl_ls_r, 4 scl_xor2_r).
- Wires (SPEF and deck alike, spec/timing.yaml: Metal2 0.2 um wide, R and C from the kit's tech LEF) at tt_1p20V_25C, ss_1p08V_125C, ff_1p32V_m40C: per net and side, 0.09302 fF/um x (10 um + 10 um per load pin) at the driver, and 0.515 ohm/um x 20 um + 2 vias of 20 ohm = 50.3 ohm from the driver to each load pin (RC corner typ).
- Stimulus (spec/timing.yaml): clock transition 20.0 ps (20-80 %), inputs 20.0 ps transition 30.0 ps after each rising edge (set_input_delay), no set_output_delay, outputs loaded with 5 fF per side (set_load), derates early 1 / late 1; 24 cycles of pseudo-random input vectors, the same in Icarus Verilog (tcl/design_tb.v) and ngspice.
- Function: every output just before every capturing edge must have the RTL's sign and at least 50 % of its full level Vswing/2 (a register still on its way has missed its capture window); checked at 1.10 x OpenSTA's minimum period. Capture windows: a register misses its window when its CK->Q exceeds 1.10 x its own CK->Q (same edge direction) at 2.0 x the minimum period, the 10 % pushout that defines every setup in our Liberty. ngspice fmax: geometric bisection on the period until the function fails or a register misses its capture window, over all cycles, to 1.0 %. Largest ngspice step 5.0 ps.
- Worst path: OpenSTA's worst setup path at the check period, from the launching clock edge at the start flip-flop's CK pin (the clock source for a path from an input) to the endpoint's D pin; ngspice measures the same pins in the same run: in every cycle where the endpoint's D moves, from the launching edge to its last crossing before the next edge (a hazard counts: D has settled only after its last crossing), and keeps the latest. Power: report_power (leakage_power per input state, the switching OpenSTA adds, and the internal_power tables) against ngspice's average VDD power over the checked cycles. An SCL gate steers a constant tail current, so its supply power is almost all static; each internal_power value is the supply energy measured on its edge less 1/2 CL Vsup^2, so that internal plus switching is what the edge draws above the static current (char/internal_power.h). Limits: report_check_types -max_slew -max_capacitance lists every pin whose slew or load lies outside the Liberty's index (none expected).

| corner        | cells | STA Tmin (ps) | STA fmax (GHz) | ngspice fmax (GHz) | fmax err % | STA path (ps) | ngspice path (ps) | path err % | STA power (mW) | ngspice power (mW) | power err % | leakage err % |                      function | hold slack (ps) |
| ------------- | ----: | ------------: | -------------: | -----------------: | ---------: | ------------: | ----------------: | ---------: | -------------: | -----------------: | ----------: | ------------: | ----------------------------: | --------------: |
| tt_1p20V_25C  |    15 |         966.5 |          1.035 |              1.039 |       -0.4 |         809.6 |             815.1 |       -0.7 |          4.565 |              4.544 |        +0.4 |          +0.6 | pass (24 cycles at 1063.2 ps) |           212.0 |
| ss_1p08V_125C |    15 |        1024.4 |          0.976 |              0.951 |       +2.6 |         859.3 |             888.5 |       -3.3 |          4.101 |              3.976 |        +3.2 |          +3.6 | pass (24 cycles at 1126.9 ps) |           218.2 |
| ff_1p32V_m40C |    15 |         932.8 |          1.072 |              1.077 |       -0.4 |         778.4 |             783.4 |       -0.6 |          5.025 |              5.030 |        -0.1 |          -0.1 | pass (24 cycles at 1026.1 ps) |           201.9 |

### Dynamic power

About all of an SCL design's supply power is static (the tails), so the total above would hardly see a wrong internal_power. Here the dynamic part alone. ngspice: the check run's average supply power less the static power of the states it visits, measured as the Liberty's leakage_power is (the supply power of a held state, 2000.0 ps after its last edge, averaged over the last quarter of that): the same deck with the clock slowed to hold each half period's state that long (or one check period where that is longer), each half period's supply power averaged over that window and the half periods averaged, as the check run spends half a period in each. The supply does not settle within that hold (it is still falling 8 ns after an edge): the drift column is the largest change between the window's two halves; a longer hold would call less of the power static than the Liberty does. report_power weights the Liberty's leakage_power by the time in each state, and its internal_power is the supply energy of an edge above the static current less 1/2 C Vsup^2, the switching energy OpenSTA adds back. OpenSTA: report_power at the check period with the check run's activities (tcl/design_power.tcl): every net's crossings per cycle and time high at its driver, set with set_power_activity on the driving pin or input port, the clock two edges per period at duty 0.5. Error: OpenSTA's internal + switching against ngspice's dynamic power, % of its magnitude (bound 10 %, both sides); static err: OpenSTA's leakage with the run's duties against ngspice's static power.

| corner        | ngspice total (uW) | ngspice static (uW) | static drift (uW) | ngspice dynamic (uW) | STA leakage (uW) | STA internal (uW) | STA switching (uW) | STA internal + switching (uW) | dynamic err % | static err % |
| ------------- | -----------------: | ------------------: | ----------------: | -------------------: | ---------------: | ----------------: | -----------------: | ----------------------------: | ------------: | -----------: |
| tt_1p20V_25C  |            4544.15 |             4565.32 |             -2.01 |               -21.18 |          4568.92 |           -180.17 |             172.58 |                         -7.59 |         +64.2 |         +0.1 |
| ss_1p08V_125C |            3975.51 |             4026.22 |             -3.91 |               -50.71 |          4116.00 |           -139.98 |             126.54 |                        -13.44 |         +73.5 |         +2.2 |
| ff_1p32V_m40C |            5030.44 |             5048.19 |             -1.62 |               -17.75 |          5024.38 |           -237.86 |             231.45 |                         -6.41 |         +63.9 |         -0.5 |

## Per corner

- tt_1p20V_25C: worst setup path u7/CK rise -> u10/D rise (809.6 ps, slack 96.7 ps at 1063.2 ps); worst hold path en fall -> u7/D fall (slack 212.0 ps); report_clock_min_period 966.5 ps; the endpoint moved in 2 of 24 cycles (latest in cycle 12, rise); function worst margin 97 % of Vswing/2; worst CK->Q at the check period 1.028 x its reference (cycle 13, u10/Q rise: CK->Q 175.1 ps = 1.028 x 170.4 ps); fmax bracket 962.5 / 952.9 ps, at the failing end: cycle 13, u10/Q rise: CK->Q 190.1 ps = 1.116 x 170.4 ps (more than 10 % pushout: missed its capture window); power: report_power 4.565 mW = leakage 4.569 + switching 0.395 + internal -0.400 (leakage alone against ngspice +0.6 %); pins outside max_transition / max_capacitance: 0; 350 s.
- ss_1p08V_125C: worst setup path u7/CK rise -> u10/D rise (859.3 ps, slack 102.5 ps at 1126.9 ps); worst hold path en fall -> u7/D fall (slack 218.2 ps); report_clock_min_period 1024.4 ps; the endpoint moved in 2 of 24 cycles (latest in cycle 12, rise); function worst margin 96 % of Vswing/2; worst CK->Q at the check period 1.037 x its reference (cycle 13, u10/Q rise: CK->Q 189.8 ps = 1.037 x 182.9 ps); fmax bracket 1051.0 / 1040.6 ps, at the failing end: cycle 13, u10/Q rise: CK->Q 204.2 ps = 1.116 x 182.9 ps (more than 10 % pushout: missed its capture window); power: report_power 4.101 mW = leakage 4.117 + switching 0.287 + internal -0.303 (leakage alone against ngspice +3.6 %); pins outside max_transition / max_capacitance: 0; 161 s.
- ff_1p32V_m40C: worst setup path u7/CK rise -> u10/D rise (778.4 ps, slack 93.3 ps at 1026.1 ps); worst hold path en fall -> u7/D fall (slack 201.9 ps); report_clock_min_period 932.8 ps; the endpoint moved in 2 of 24 cycles (latest in cycle 12, rise); function worst margin 97 % of Vswing/2; worst CK->Q at the check period 1.026 x its reference (cycle 13, u10/Q rise: CK->Q 165.9 ps = 1.026 x 161.6 ps); fmax bracket 928.9 / 919.7 ps, at the failing end: cycle 13, u10/Q rise: CK->Q 179.7 ps = 1.112 x 161.6 ps (more than 10 % pushout: missed its capture window); power: report_power 5.025 mW = leakage 5.025 + switching 0.525 + internal -0.525 (leakage alone against ngspice -0.1 %); pins outside max_transition / max_capacitance: 0; 136 s.

## Outside the bounds

- tt_1p20V_25C dynamic power (internal + switching): +64.2 % (bound 10 %)
- ss_1p08V_125C dynamic power (internal + switching): +73.5 % (bound 10 %)
- ff_1p32V_m40C dynamic power (internal + switching): +63.9 % (bound 10 %)

## Cross-check: the divider's hand-off reading

`ebcml divider --variant r` (src/divider/) at the same corners: its latch ring timed by OpenSTA from the Liberty alone (time borrowing and the latches' min_pulse_width) and with the hand-off reading (an opening-edge setup per latch measured in ngspice and injected as clock uncertainty). This flow injects nothing; the column on the right is its library-alone error on this design.

| corner        | divider fmax err %, Liberty alone | divider fmax err %, hand-off | this design fmax err % |
| ------------- | --------------------------------: | ---------------------------: | ---------------------: |
| tt_1p20V_25C  |                              +2.7 |                         -2.8 |                   -0.4 |
| ss_1p08V_125C |                              +2.8 |                         -2.5 |                   +2.6 |
| ff_1p32V_m40C |                              +2.9 |                         -2.7 |                   -0.4 |
