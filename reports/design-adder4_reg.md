# Design adder4_reg: OpenSTA against ngspice on the same synthesized netlist

Source tree: `2a4b46b` (the commit; -dirty when a tracked file outside reports/ and samples/ differs from it).

Written by `ebcml -j 2 design tests/cases/designs/adder4_reg.v --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C` (src/design/). The RTL `tests/cases/designs/adder4_reg.v` is mapped by Yosys onto our Liberty (tcl/design_synth.tcl: dfflibmap and abc with -liberty; the npn13G2 cells cml_*, the PMOS-load variants *_p, the follower buffers and the level shifter kept out by dont_use), the level pass inserts a level shifter scl_ls_r on every net feeding a lower-level pin (src/design/levels.h), and that one netlist is timed by OpenSTA (tcl/design.tcl: Liberty + SPEF + create_clock, set_clock_transition, set_input_transition, set_input_delay, set_load, set_propagated_clock, set_timing_derate; nothing else, every value from spec/timing.yaml) and expanded to transistor level for ngspice (decks/design.sp: every cell's netlist from cells/, one tail-bias source per cell type at the Liberty's Sizer::library_bias, the SPEF's wires, a differential clock at the lower levels, the registers' RTL initial values as .ic). Every number below is from this run.

- Netlist: 41 cells after the level pass, 10 of them level shifters (10 scl_and2_r, 5 scl_dff_r, 9 scl_inv_r, 10 scl_ls_r, 7 scl_xor2_r).
- Wires (SPEF and deck alike, spec/timing.yaml: Metal2 0.2 um wide, R and C from the kit's tech LEF) at tt_1p20V_25C, ss_1p08V_125C, ff_1p32V_m40C: per net and side, 0.09302 fF/um x (10 um + 10 um per load pin) at the driver, and 0.515 ohm/um x 20 um + 2 vias of 20 ohm = 50.3 ohm from the driver to each load pin (RC corner typ).
- Stimulus (spec/timing.yaml): clock transition 20.0 ps (20-80 %), inputs 20.0 ps transition 30.0 ps after each rising edge (set_input_delay), no set_output_delay, outputs loaded with 5 fF per side (set_load), derates early 1 / late 1; 24 cycles of pseudo-random input vectors, the same in Icarus Verilog (tcl/design_tb.v) and ngspice.
- Function: every output just before every capturing edge must have the RTL's sign and at least 50 % of its full level Vswing/2 (a register still on its way has missed its capture window); checked at 1.10 x OpenSTA's minimum period. Capture windows: a register misses its window when its CK->Q exceeds 1.10 x its own CK->Q (same edge direction) at 2.0 x the minimum period, the 10 % pushout that defines every setup in our Liberty. ngspice fmax: geometric bisection on the period until the function fails or a register misses its capture window, over all cycles, to 1.0 %. Largest ngspice step 5.0 ps.
- Worst path: OpenSTA's worst setup path at the check period, from the launching clock edge at the start flip-flop's CK pin (the clock source for a path from an input) to the endpoint's D pin; ngspice measures the same pins in the same run: in every cycle where the endpoint's D moves, from the launching edge to its last crossing before the next edge (a hazard counts: D has settled only after its last crossing), and keeps the latest. Power: report_power (leakage_power per input state, the switching OpenSTA adds, and the internal_power tables) against ngspice's average VDD power over the checked cycles. An SCL gate steers a constant tail current, so its supply power is almost all static; each internal_power value is the supply energy measured on its edge less 1/2 CL Vsup^2, so that internal plus switching is what the edge draws above the static current (char/internal_power.h). Limits: report_check_types -max_slew -max_capacitance lists every pin whose slew or load lies outside the Liberty's index (none expected).

| corner        | cells | STA Tmin (ps) | STA fmax (GHz) | ngspice fmax (GHz) | fmax err % | STA path (ps) | ngspice path (ps) | path err % | STA power (mW) | ngspice power (mW) | power err % | leakage err % |                      function | hold slack (ps) |
| ------------- | ----: | ------------: | -------------: | -----------------: | ---------: | ------------: | ----------------: | ---------: | -------------: | -----------------: | ----------: | ------------: | ----------------------------: | --------------: |
| tt_1p20V_25C  |    41 |        1503.0 |          0.665 |              0.709 |       -6.2 |        1347.6 |            1254.6 |       +7.4 |         11.052 |             11.012 |        +0.4 |          +0.4 | pass (24 cycles at 1653.3 ps) |            80.2 |
| ss_1p08V_125C |    41 |        1587.2 |          0.630 |              0.652 |       -3.3 |        1422.8 |            1363.9 |       +4.3 |          9.951 |              9.663 |        +3.0 |          +3.1 | pass (24 cycles at 1746.0 ps) |            81.6 |
| ff_1p32V_m40C |    41 |        1453.5 |          0.688 |              0.733 |       -6.2 |        1301.5 |            1208.7 |       +7.7 |         12.156 |             12.188 |        -0.3 |          -0.2 | pass (24 cycles at 1598.8 ps) |            75.1 |

### Dynamic power

About all of an SCL design's supply power is static (the tails), so the total above would hardly see a wrong internal_power. Here the dynamic part alone. ngspice: the check run's average supply power less the static power of the states it visits, measured as the Liberty's leakage_power is (the supply power of a held state, 2000.0 ps after its last edge, averaged over the last quarter of that): the same deck with the clock slowed to hold each half period's state that long (or one check period where that is longer), each half period's supply power averaged over that window and the half periods averaged, as the check run spends half a period in each. The supply does not settle within that hold (it is still falling 8 ns after an edge): the drift column is the largest change between the window's two halves; a longer hold would call less of the power static than the Liberty does. report_power weights the Liberty's leakage_power by the time in each state, and its internal_power is the supply energy of an edge above the static current less 1/2 C Vsup^2, the switching energy OpenSTA adds back. OpenSTA: report_power at the check period with the check run's activities (tcl/design_power.tcl): every net's crossings per cycle and time high at its driver, set with set_power_activity on the driving pin or input port, the clock two edges per period at duty 0.5. Error: OpenSTA's internal + switching against ngspice's dynamic power, % of its magnitude (bound 10 %, both sides); static err: OpenSTA's leakage with the run's duties against ngspice's static power.

| corner        | ngspice total (uW) | ngspice static (uW) | static drift (uW) | ngspice dynamic (uW) | STA leakage (uW) | STA internal (uW) | STA switching (uW) | STA internal + switching (uW) | dynamic err % | static err % |
| ------------- | -----------------: | ------------------: | ----------------: | -------------------: | ---------------: | ----------------: | -----------------: | ----------------------------: | ------------: | -----------: |
| tt_1p20V_25C  |           11011.84 |            11046.17 |             -2.95 |               -34.33 |         11055.46 |           -352.56 |             338.74 |                        -13.83 |         +59.7 |         +0.1 |
| ss_1p08V_125C |            9662.91 |             9738.25 |             -6.32 |               -75.33 |          9957.40 |           -258.47 |             239.01 |                        -19.47 |         +74.2 |         +2.3 |
| ff_1p32V_m40C |           12187.50 |            12216.40 |             -2.30 |               -28.90 |         12158.89 |           -471.02 |             459.00 |                        -12.02 |         +58.4 |         -0.5 |

## Per corner

- tt_1p20V_25C: worst setup path b[1] rise -> u30/D fall (1347.6 ps, slack 150.3 ps at 1653.3 ps); worst hold path a[0] fall -> u26/D fall (slack 80.2 ps); report_clock_min_period none ps; the endpoint moved in 15 of 24 cycles (latest in cycle 18, fall); function worst margin 98 % of Vswing/2; worst CK->Q at the check period 1.037 x its reference (cycle 0, u30/Q rise: CK->Q 133.7 ps = 1.037 x 129.0 ps); fmax bracket 1410.0 / 1396.0 ps, at the failing end: cycle 19, u30/Q fall: CK->Q 142.5 ps = 1.112 x 128.2 ps (more than 10 % pushout: missed its capture window); power: report_power 11.052 mW = leakage 11.056 + switching 0.104 + internal -0.108 (leakage alone against ngspice +0.4 %); pins outside max_transition / max_capacitance: 0; 758 s.
- ss_1p08V_125C: worst setup path b[1] rise -> u30/D fall (1422.8 ps, slack 158.8 ps at 1746.0 ps); worst hold path a[0] fall -> u26/D fall (slack 81.6 ps); report_clock_min_period none ps; the endpoint moved in 15 of 24 cycles (latest in cycle 18, fall); function worst margin 98 % of Vswing/2; worst CK->Q at the check period 1.031 x its reference (cycle 0, u30/Q rise: CK->Q 144.2 ps = 1.031 x 139.8 ps); fmax bracket 1534.1 / 1518.9 ps, at the failing end: cycle 19, u30/Q fall: CK->Q 153.5 ps = 1.104 x 139.1 ps (more than 10 % pushout: missed its capture window); power: report_power 9.951 mW = leakage 9.958 + switching 0.076 + internal -0.083 (leakage alone against ngspice +3.1 %); pins outside max_transition / max_capacitance: 0; 788 s.
- ff_1p32V_m40C: worst setup path b[1] rise -> u30/D fall (1301.5 ps, slack 145.4 ps at 1598.8 ps); worst hold path a[0] fall -> u26/D fall (slack 75.1 ps); report_clock_min_period none ps; the endpoint moved in 15 of 24 cycles (latest in cycle 18, fall); function worst margin 98 % of Vswing/2; worst CK->Q at the check period 1.035 x its reference (cycle 0, u30/Q rise: CK->Q 126.0 ps = 1.035 x 121.7 ps); fmax bracket 1363.5 / 1350.0 ps, at the failing end: cycle 19, u30/Q fall: CK->Q 133.7 ps = 1.105 x 121.0 ps (more than 10 % pushout: missed its capture window); power: report_power 12.156 mW = leakage 12.159 + switching 0.138 + internal -0.141 (leakage alone against ngspice -0.2 %); pins outside max_transition / max_capacitance: 0; 681 s.

## Outside the bounds

- tt_1p20V_25C dynamic power (internal + switching): +59.7 % (bound 10 %)
- ss_1p08V_125C dynamic power (internal + switching): +74.2 % (bound 10 %)
- ff_1p32V_m40C dynamic power (internal + switching): +58.4 % (bound 10 %)

## Cross-check: the divider's hand-off reading

`ebcml divider --variant r` (src/divider/) at the same corners: its latch ring timed by OpenSTA from the Liberty alone (time borrowing and the latches' min_pulse_width) and with the hand-off reading (an opening-edge setup per latch measured in ngspice and injected as clock uncertainty). This flow injects nothing; the column on the right is its library-alone error on this design.

| corner        | divider fmax err %, Liberty alone | divider fmax err %, hand-off | this design fmax err % |
| ------------- | --------------------------------: | ---------------------------: | ---------------------: |
| tt_1p20V_25C  |                              +2.7 |                         -2.8 |                   -6.2 |
| ss_1p08V_125C |                              +2.8 |                         -2.5 |                   -3.3 |
| ff_1p32V_m40C |                              +2.9 |                         -2.7 |                   -6.2 |
