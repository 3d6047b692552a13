# Design adder4_reg: OpenSTA against ngspice on the same synthesized netlist

Written by `ebcml -j 3 design tests/cases/designs/adder4_reg.v --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --lib-dir /tmp/fg2/libs` (src/design/). The RTL `tests/cases/designs/adder4_reg.v` is mapped by Yosys onto our Liberty (tcl/design_synth.tcl: dfflibmap and abc with -liberty; the npn13G2 cells cml_*, the PMOS-load variants *_p, the follower buffers and the level shifter kept out by dont_use), the level pass inserts a level shifter scl_ls_r on every net feeding a lower-level pin (src/design/levels.h), and that one netlist is timed by OpenSTA (tcl/design.tcl: Liberty + SPEF + create_clock, set_clock_transition, set_input_transition, set_input_delay, set_load, set_propagated_clock; nothing else) and expanded to transistor level for ngspice (decks/design.sp: every cell's netlist from cells/, one tail-bias source per cell type at the Liberty's Sizer::library_bias, the SPEF's wires, a differential clock at the lower levels, the registers' RTL initial values as .ic). Every number below is from this run.

- Netlist: 41 cells after the level pass, 10 of them level shifters (10 scl_and2_r, 5 scl_dff_r, 9 scl_inv_r, 10 scl_ls_r, 7 scl_xor2_r).
- Wires (SPEF and deck alike): per net and side, 1 fF at the driver + 1 fF per load pin; 10 ohm from the driver to each load pin, each side.
- Stimulus: clock transition 20.0 ps (20-80 %), inputs 20.0 ps transition 30.0 ps after each rising edge (set_input_delay), outputs loaded with 5 fF per side (set_load); 24 cycles of pseudo-random input vectors, the same in Icarus Verilog (tcl/design_tb.v) and ngspice.
- Function: every output just before every capturing edge must have the RTL's sign and at least 50 % of its full level Vswing/2 (a register still on its way has missed its capture window); checked at 1.10 x OpenSTA's minimum period. Capture windows: a register misses its window when its CK->Q exceeds 1.10 x its own CK->Q (same edge direction) at 2.0 x the minimum period, the 10 % pushout that defines every setup in our Liberty. ngspice fmax: geometric bisection on the period until the function fails or a register misses its capture window, over all cycles, to 1.0 %. Largest ngspice step 5.0 ps.
- Worst path: OpenSTA's worst setup path at the check period, from the launching clock edge at the start flip-flop's CK pin (the clock source for a path from an input) to the endpoint's D pin; ngspice measures the same pins in the same run: in every cycle where the endpoint's D moves, from the launching edge to its last crossing before the next edge (a hazard counts: D has settled only after its last crossing), and keeps the latest. Power: report_power (the Liberty's cell_leakage_power = Vsup x tail currents, plus switching) against ngspice's average VDD power over the checked cycles. An SCL gate steers a constant tail current, so its supply power is static: the leakage term carries it, and the switching term OpenSTA adds (C V^2 f per net, at its default activity) has no counterpart in the circuit; the Liberty has no internal_power yet (issue 11).

| corner        | cells | STA Tmin (ps) | STA fmax (GHz) | ngspice fmax (GHz) | fmax err % | STA path (ps) | ngspice path (ps) | path err % | STA power (mW) | ngspice power (mW) | power err % | leakage err % |                      function | hold slack (ps) |
| ------------- | ----: | ------------: | -------------: | -----------------: | ---------: | ------------: | ----------------: | ---------: | -------------: | -----------------: | ----------: | ------------: | ----------------------------: | --------------: |
| tt_1p20V_25C  |    41 |        1456.8 |          0.686 |              0.717 |       -4.3 |        1302.3 |            1236.7 |       +5.3 |         11.139 |             11.011 |        +1.2 |          +0.3 | pass (24 cycles at 1602.4 ps) |            77.4 |
| ss_1p08V_125C |    41 |        1540.4 |          0.649 |              0.658 |       -1.4 |        1376.5 |            1346.7 |       +2.2 |         10.008 |              9.662 |        +3.6 |          +2.8 | pass (24 cycles at 1694.4 ps) |            78.9 |
| ff_1p32V_m40C |    41 |        1408.0 |          0.710 |              0.742 |       -4.3 |        1256.6 |            1189.4 |       +5.6 |         12.276 |             12.187 |        +0.7 |          -0.4 | pass (24 cycles at 1548.8 ps) |            72.4 |

## Per corner

- tt_1p20V_25C: worst setup path b[1] fall -> u30/D fall (1302.3 ps, slack 145.7 ps at 1602.4 ps); worst hold path a[0] rise -> u26/D rise (slack 77.4 ps); report_clock_min_period none ps; the endpoint moved in 15 of 24 cycles (latest in cycle 18, fall); function worst margin 98 % of Vswing/2; worst CK->Q at the check period 1.038 x its reference (cycle 0, u30/Q rise: CK->Q 133.9 ps = 1.038 x 129.0 ps); fmax bracket 1394.0 / 1380.2 ps, at the failing end: cycle 19, u30/Q fall: CK->Q 142.6 ps = 1.112 x 128.2 ps (more than 10 % pushout: missed its capture window); power: report_power 11.139 mW = leakage 11.040 + switching 0.099 + internal 0.000 (leakage alone against ngspice +0.3 %); 813 s.
- ss_1p08V_125C: worst setup path b[1] fall -> u30/D fall (1376.5 ps, slack 154.1 ps at 1694.4 ps); worst hold path a[0] rise -> u26/D rise (slack 78.9 ps); report_clock_min_period none ps; the endpoint moved in 15 of 24 cycles (latest in cycle 18, fall); function worst margin 98 % of Vswing/2; worst CK->Q at the check period 1.032 x its reference (cycle 0, u30/Q rise: CK->Q 144.2 ps = 1.032 x 139.7 ps); fmax bracket 1518.7 / 1503.7 ps, at the failing end: cycle 19, u30/Q fall: CK->Q 153.5 ps = 1.105 x 139.0 ps (more than 10 % pushout: missed its capture window); power: report_power 10.008 mW = leakage 9.936 + switching 0.072 + internal 0.000 (leakage alone against ngspice +2.8 %); 829 s.
- ff_1p32V_m40C: worst setup path b[1] fall -> u30/D fall (1256.6 ps, slack 140.8 ps at 1548.8 ps); worst hold path a[0] rise -> u26/D rise (slack 72.4 ps); report_clock_min_period none ps; the endpoint moved in 15 of 24 cycles (latest in cycle 18, fall); function worst margin 98 % of Vswing/2; worst CK->Q at the check period 1.036 x its reference (cycle 0, u30/Q rise: CK->Q 126.2 ps = 1.036 x 121.8 ps); fmax bracket 1347.4 / 1334.1 ps, at the failing end: cycle 19, u30/Q fall: CK->Q 133.5 ps = 1.103 x 121.0 ps (more than 10 % pushout: missed its capture window); power: report_power 12.276 mW = leakage 12.144 + switching 0.132 + internal 0.000 (leakage alone against ngspice -0.4 %); 796 s.

## Outside the bounds

None.

## Cross-check: the divider's hand-off reading

`ebcml divider --variant r` (src/divider/) at the same corners: its latch ring timed by OpenSTA from the Liberty alone (time borrowing) and with the hand-off reading (an opening-edge setup per latch measured in ngspice and injected as clock uncertainty). This flow injects nothing; the column on the right is its library-alone error on this design.

| corner        | divider fmax err %, Liberty alone | divider fmax err %, hand-off | this design fmax err % |
| ------------- | --------------------------------: | ---------------------------: | ---------------------: |
| tt_1p20V_25C  |                             +71.0 |                         -3.2 |                   -4.3 |
| ss_1p08V_125C |                             +74.7 |                         -2.6 |                   -1.4 |
| ff_1p32V_m40C |                             +72.6 |                         -2.5 |                   -4.3 |
