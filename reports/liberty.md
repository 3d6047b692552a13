# Liberty libraries of the cell set

Written by `ebcml liberty -o /tmp/lt-samples --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --cells scl_buf_r scl_inv_r scl_and2_r scl_dlatch_r scl_dff_r cml_latch_r` (src/study/liberty_libraries.cpp, src/char/liberty_run.cpp). Every table value is an ngspice measurement on the IHP SG13G2 kit; each cell is biased at the corner by Sizer::library_bias (netlist sizes, tail bias solved for Iss, or for the swing on PMOS loads). Conventions, grids and criteria are in each library's header.

Grids: transition {5, 10, 20, 40, 80, 160, 320, 640, 1280, 1800, 2400} ps x load {0, 10, 25, 50, 100, 200, 350, 520} fF per side; constraints clock {10, 50, 200, 600} ps x data {10, 50, 200, 600} ps at 30 fF.

| corner        | cells | left out | wall (s) | jobs | CK->Q model worst % | D->Q model worst % | interpolation error median / worst % (delay arcs) | setup/hold/mpw worst (ps) |
| ------------- | ----: | -------: | -------: | ---: | ------------------: | -----------------: | ------------------------------------------------: | ------------------------: |
| tt_1p20V_25C  |     6 |        0 |        0 |    2 |                12.0 |                3.3 |                                       4.29 / 6.53 |                     22.00 |
| ss_1p08V_125C |     6 |        0 |        0 |    2 |                13.3 |                2.9 |                                       4.25 / 7.23 |                     30.55 |
| ff_1p32V_m40C |     6 |        0 |        0 |    2 |                 9.4 |                3.8 |                                       4.45 / 5.33 |                     21.12 |

## tt_1p20V_25C

`/tmp/lt-samples/ebcml_tt_1p20V_25C.lib`: 6 cells, 18 timing groups; wall 0 s with 2 jobs, 0 ngspice runs (cached points are not runs); 0 points re-run at 1/sqrt(2) x the time step after "timestep too small". C_OX = 12.55 fF/µm² (decks/gate_cox.sp).

### Cells and pin capacitance

Pin capacitance: charge into the P side over the input ramp / its step, median over the grid (rise/fall). eq. (6.13): 2/3 W_n L_n C_OX per gate on the pin's P node.

| cell         |  Iss (µA) | Vswing (mV) | arcs | pin          | C meas (fF) rise/fall | C eq. 6.13 (fF) | meas / 6.13 | wall (s) |
| ------------ | --------: | ----------: | ---: | ------------ | --------------------: | --------------: | ----------: | -------: |
| scl_buf_r    |     200.0 |       598.0 |    1 | A            |   29.76 (29.72/29.80) |           26.30 |        1.13 |      0.0 |
| scl_inv_r    |     200.0 |       598.0 |    1 | A            |   29.76 (29.72/29.80) |           26.30 |        1.13 |      0.0 |
| scl_and2_r   |     200.0 |       598.9 |    2 | A            |   28.11 (28.27/27.95) |           24.56 |        1.14 |      0.0 |
|              |           |             |      | B            |   29.90 (32.38/27.42) |           24.56 |        1.22 |          |
| scl_dlatch_r |     200.0 |       598.8 |    5 | D            |   26.18 (26.34/26.02) |           24.17 |        1.08 |      0.1 |
|              |           |             |      | CK           |   28.03 (30.26/25.80) |           24.17 |        1.16 |          |
| scl_dff_r    |     200.0 |       598.8 |    4 | D            |   28.60 (29.26/27.95) |           24.17 |        1.18 |      0.0 |
|              |           |             |      | CK (2 gates) |   56.79 (61.30/52.28) |           48.35 |        1.17 |          |
| cml_latch_r  |     999.7 |       501.9 |    5 | D            |      7.11 (7.40/6.83) |         - (npn) |           - |      0.0 |
|              |           |             |      | CK           |      2.22 (2.39/2.05) |         - (npn) |           - |          |

### Delays below zero

Each is written with this measured reason beside it in its cell (a delay below zero without one is refused).

- scl_and2_r B->Z: 11 of 176 cell_rise/cell_fall values below 0, down to -134.49 ps at 2400 ps, 0 fF: the output crossed its 50 % while B was 20.1 mV short of its zero (of +-299 mV: 46.6 % into its ramp).
- scl_dlatch_r CK->Q: 16 of 176 cell_rise/cell_fall values below 0, down to -199.42 ps at 2400 ps, 0 fF: the output crossed its 50 % while CK was 29.9 mV short of its zero (of +-299 mV: 45.0 % into its ramp); the latch's static clock threshold is -90.9 mV (34.8 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention).
- scl_dff_r CK->Q: 14 of 176 cell_rise/cell_fall values below 0, down to -195.83 ps at 2400 ps, 0 fF: the output crossed its 50 % while CK was 29.3 mV short of its zero (of +-299 mV: 45.1 % into its ramp).

### Setup and hold: both criteria

Ranges over the constraint grid (clock x data transition); the middle point is index [2][2]. pass-fail: the output reaches 90 % of its new level by the end of the window; 10 %: clock-to-Q pushout ≤ 10 % (latch setup: D->Q pushout; latch hold: the data edge adds ≤ 10 % of the swing to the held output's disturbance). The library carries the 10 % column.

| cell         | check         | data | pass-fail (ps) |      10 % (ps) |   10 % − pass-fail (ps) | middle point p-f / 10 % |   bracket ≤ (ps) | transients |
| ------------ | ------------- | ---- | -------------: | -------------: | ----------------------: | ----------------------: | ---------------: | ---------: |
| scl_dlatch_r | setup_falling | rise |   34.4 .. 72.5 |  38.4 .. 104.2 |             0.6 .. 52.1 |             54.4 / 55.3 |             0.49 |        304 |
| scl_dlatch_r | setup_falling | fall |   34.4 .. 72.5 |  38.4 .. 104.2 |             0.6 .. 52.1 |             54.4 / 55.3 |             0.49 |        304 |
| scl_dlatch_r | hold_falling  | rise | -72.3 .. -34.8 |   4.9 .. 155.4 |           74.5 .. 225.4 |            -54.9 / 38.5 |             0.49 |        438 |
| scl_dlatch_r | hold_falling  | fall | -72.3 .. -34.8 |   4.9 .. 155.4 |           74.5 .. 225.4 |            -54.9 / 38.5 |             0.49 |        438 |
| scl_dff_r    | setup_rising  | rise |   28.2 .. 79.5 | 151.7 .. 265.6 |           92.8 .. 219.8 |            51.8 / 167.2 |             0.48 |        374 |
| scl_dff_r    | setup_rising  | fall |   28.2 .. 79.5 | 151.7 .. 265.6 |           92.8 .. 219.8 |            51.8 / 167.2 |             0.48 |        374 |
| scl_dff_r    | hold_rising   | rise |  -52.4 .. -5.2 |  -15.2 .. 65.8 |            34.8 .. 99.2 |            -30.0 / 15.7 |             0.49 |        410 |
| scl_dff_r    | hold_rising   | fall |  -52.4 .. -5.2 |  -15.2 .. 65.8 |            34.8 .. 99.2 |            -30.0 / 15.7 |             0.49 |        410 |
| cml_latch_r  | setup_falling | rise |     4.4 .. 9.2 |    5.8 .. 24.7 |             0.0 .. 20.3 |               5.4 / 5.8 |             0.38 |        154 |
| cml_latch_r  | setup_falling | fall |     4.4 .. 9.2 |    5.8 .. 24.7 |             0.0 .. 20.3 |               5.4 / 5.8 |             0.38 |        154 |
| cml_latch_r  | hold_falling  | rise |   -6.6 .. -3.7 |    1.1 .. 12.3 |             6.1 .. 18.4 |              -4.3 / 4.0 |             0.38 |        243 |
| cml_latch_r  | hold_falling  | fall |   -6.6 .. -3.7 |    1.1 .. 12.3 |             6.1 .. 18.4 |              -4.3 / 4.0 |             0.38 |        243 |

Bisection: requested resolution 0.50 ps, widest final bracket 0.49 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on scl_dlatch_r moved 8 values by at most 0.22 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on cml_latch_r moved 8 values by at most 0.36 ps. Stated absolute bound: ±2 ps.

### Error bound per arc

Direct ngspice at the midpoints between neighbouring index values against the table's bilinear interpolation there (what OpenSTA reads between grid points), worst over the group's tables (char/arc_error_bound.h); written on each timing group as `ebcml_interp_error_ps`, `ebcml_interp_error_pct` and `ebcml_repeatability_ps` (the first four points again at half the time step). % is relative to the ngspice value, or to the table's intrinsic value (smallest transition and load) where the value is smaller (a delay that crosses zero at a slow clock has no relative error of its own); setup, hold and pulse width are judged in ps. Re-measured: the non-monotonic steps in input transition found in the first tables, reproduced at half (then a quarter, ... down to 1/32 of) the time step and listed in `ebcml_remeasured`, or gone at the finer step (numerical: the finer values kept); constraint points off the smooth surface by more than the stated accuracy, re-run with half the step and half the bisection resolution.

| cell         | arc                 | off-grid points |   worst \|interp − ngspice\| (ps) | worst % | worst at                                            | repeatability (ps) | re-measured: steps reproduced / fixed | constraint points off surface / reproduced |
| ------------ | ------------------- | --------------: | --------------------------------: | ------: | --------------------------------------------------- | -----------------: | ------------------------------------: | -----------------------------------------: |
| scl_buf_r    | A->Z combinational  |              70 |                             19.45 |    4.84 | rise_transition 30 ps, 5 fF (37.3 vs 35.5 ps)       |              0.100 |                          38 / 8 of 46 |                                          - |
| scl_inv_r    | A->Z combinational  |              70 |                             19.45 |    4.84 | rise_transition 30 ps, 5 fF (37.3 vs 35.5 ps)       |              0.100 |                          38 / 8 of 46 |                                          - |
| scl_and2_r   | A->Z combinational  |              70 |                             21.60 |    6.53 | rise_transition 60 ps, 5 fF (51.8 vs 48.6 ps)       |              0.088 |                          40 / 6 of 46 |                                          - |
|              | B->Z combinational  |              70 |                             20.09 |    3.74 | fall_transition 120 ps, 17.5 fF (112.4 vs 108.4 ps) |              0.110 |                          35 / 5 of 40 |                                          - |
| scl_dlatch_r | D->Q combinational  |              70 |                             22.17 |    2.88 | rise_transition 240 ps, 17.5 fF (206.9 vs 201.1 ps) |              0.070 |                          36 / 0 of 36 |                                          - |
|              | CK->Q rising_edge   |              70 |                             10.57 |    4.39 | cell_rise 960 ps, 37.5 fF (109.5 vs 114.9 ps)       |              0.110 |                          48 / 0 of 48 |                                          - |
|              | CK->D setup_falling |               9 |                              8.57 |       - | rise_constraint 400 / 125 ps (55.6 vs 47.0 ps)      |              0.221 |                                     - |                                    30 / 30 |
|              | CK->D hold_falling  |               9 |                             19.10 |       - | rise_constraint 400 / 400 ps (94.3 vs 75.2 ps)      |              0.442 |                                     - |                                    26 / 26 |
|              | CK min_pulse_width  |               7 |                             22.00 |       - | rise_constraint 120 / 0 ps (222.1 vs 200.1 ps)      |              0.121 |                                     - |                                      8 / 8 |
| scl_dff_r    | CK->Q rising_edge   |              70 |                             10.71 |    4.29 | cell_rise 960 ps, 37.5 fF (113.7 vs 119.0 ps)       |              0.090 |                          48 / 0 of 48 |                                          - |
|              | CK->D setup_rising  |               9 |                             16.21 |       - | rise_constraint 400 / 125 ps (196.8 vs 180.6 ps)    |              0.405 |                                     - |                                    24 / 24 |
|              | CK->D hold_rising   |               9 |                              6.57 |       - | rise_constraint 400 / 125 ps (20.6 vs 27.2 ps)      |              0.221 |                                     - |                                    14 / 14 |
|              | CK min_pulse_width  |               7 |                             13.01 |       - | fall_constraint 120 / 0 ps (213.1 vs 200.1 ps)      |              0.708 |                                     - |                                    16 / 16 |
| cml_latch_r  | D->Q combinational  |              30 |                              0.34 |    2.01 | rise_transition 8 ps, 2.5 fF (6.3 vs 6.2 ps)        |              0.069 |                            4 / 0 of 4 |                                          - |
|              | CK->Q rising_edge   |              30 |                              0.25 |    1.86 | cell_rise 52.5 ps, 15 fF (6.5 vs 6.6 ps)            |              0.078 |                          34 / 0 of 32 |                                          - |
|              | CK->D setup_falling |               4 |                              6.25 |       - | rise_constraint 42.5 / 12.5 ps (13.6 vs 7.3 ps)     |              0.365 |                                     - |                                      8 / 8 |
|              | CK->D hold_falling  |               4 |                              2.37 |       - | rise_constraint 42.5 / 42.5 ps (9.8 vs 7.4 ps)      |              0.548 |                                     - |                                      0 / 0 |
|              | CK min_pulse_width  |               6 |                              0.18 |       - | rise_constraint 4.5 / 0 ps (9.5 vs 9.7 ps)          |              0.531 |                                     - |                                      1 / 1 |

Delay arcs: median of the worst % per arc 4.29 %, worst 6.53 % (scl_and2_r A->Z combinational), over 9 arcs; setup/hold/pulse width worst 22.00 ps.

### Minimum pulse width

Bisection on the clock pulse width (50 % to 50 %) with the constraints' 10 % criterion (char/pulse_width.h): a flip-flop's narrowest pulse that still moves the output to new data and keeps it; a latch's high pulse is the phase width of a two-phase chain of the latch itself (char/latch_chain.h: every stage's CK->Q within 1.1 x its own at a wide phase; the single latch's pulse where the chain races or 10 % of its CK->Q is below the stated accuracy, the npn13G2 latches). The narrowest pulse considered is the one whose ramps just meet (tck/0.6), so the width has a kink where the ramp takes over: the midpoint there carries the interpolation error of the latches' rows. Written as the clock pin's min_pulse_width group (rise_constraint = high, fall_constraint = low).

| cell         | pulse | clock transitions (ps)           | min pulse width (ps)                                    |
| ------------ | ----- | -------------------------------- | ------------------------------------------------------- |
| scl_dlatch_r | high  | 5, 10, 20, 40, 80, 160, 320, 600 | 176.1, 176.1, 176.5, 176.8, 177.4, 266.8, 533.4, 1000.1 |
| scl_dff_r    | high  | 5, 10, 20, 40, 80, 160, 320, 600 | 124.0, 124.4, 125.3, 128.0, 137.3, 266.8, 533.4, 1000.1 |
| scl_dff_r    | low   | 5, 10, 20, 40, 80, 160, 320, 600 | 158.9, 159.1, 159.4, 160.2, 159.5, 266.8, 533.4, 1000.1 |
| cml_latch_r  | high  | 3, 6, 10, 16, 25, 40, 65         | 9.0, 10.1, 16.8, 26.8, 41.8, 66.8, 108.4                |

### Static power per state and internal energy

`leakage_power` per input state (char/leakage_states.h: the supply power averaged once settled; a sequential cell's stored value measured both ways, the mean written); `cell_leakage_power` is their mean. Beside it the tail currents the bias run measured x the supply. internal_power (char/internal_power.h) = the supply energy of an output edge above the static power minus the 1/2 CL V^2 OpenSTA adds as switching power: a current-mode edge draws almost no net charge (rise / fall at the smallest transition and no load shown).

| cell         | states |  leakage mean (µW) |    min .. max (µW) |  stored 0/1 spread (µW) |  Vsup x tail currents (µW) | internal energy at the grid's [0][0] (fJ) |
| ------------ | -----: | -----------------: | -----------------: | ----------------------: | -------------------------: | ----------------------------------------: |
| scl_buf_r    |      2 |             240.00 |   240.00 .. 240.00 |                   0.000 |                     240.00 |                               0.05 / 0.05 |
| scl_inv_r    |      2 |             240.00 |   240.00 .. 240.00 |                   0.000 |                     240.00 |                               0.05 / 0.05 |
| scl_and2_r   |      4 |             241.61 |   239.99 .. 243.22 |                   0.000 |                     240.00 |                              4.70 / -4.66 |
| scl_dlatch_r |      4 |             240.36 |   240.33 .. 240.40 |                   0.220 |                     240.00 |                             -0.02 / -0.02 |
| scl_dff_r    |      4 |             480.63 |   480.45 .. 480.81 |                   0.260 |                     480.01 |                               2.22 / 2.22 |
| cml_latch_r  |      4 |            6753.30 | 6751.53 .. 6755.07 |                   0.150 |                    2499.29 |                             -0.15 / -0.15 |

### Clock-to-Q vs the book's latch extension (eq. 6.14)

- fit scl_mux2_r A->Z: eq7.2-wn (unseen region-M worst 1.20 % over 45 points; stated bound 1.21 %)
- fit scl_mux2_r S->Z: eq7.2-wn-per-swing (unseen region-M worst 1.91 % over 45 points; stated bound 2.08 %)

Prediction: CK->Q by eq. (6.11), the scl_mux2 select (lower-level) arc S -> Z fit; D->Q by eq. (6.12), its data (upper-level) arc A -> Z fit (step input); each by the calculator (`ebcml predict`) at the target Iss the latch is biased for and the swing it measures at this corner, for the MUX equally designed: the W_n the project's §7.3 sizing gives the latch's nominal point at the nominal corner, kept at every corner as the library keeps its netlist (not the netlist's own W_n, sized with 11 fingers by an earlier sizer, off the one-finger sizing curve the fit's k W_n term was identified on), and CL' = CL + C_input (eq. 6.14), C_input = the latch's measured D capacitance (the hold pair has the sampling pair's W_n, L_n). Measured: mean of cell_rise and cell_fall at the smallest input transition. A flip-flop's rising_edge CK->Q is its slave latch opening, so it is compared with the same latch prediction.

| cell         | arc   | W_n (um) | C_input (fF) | CL (fF) | CL' (fF) | model (ps) | measured (ps) | error % |
| ------------ | ----- | -------: | -----------: | ------: | -------: | ---------: | ------------: | ------: |
| scl_dlatch_r | CK->Q |    18.83 |        26.18 |     0.0 |     26.2 |      135.1 |         120.7 |   +12.0 |
|              |       |          |              |    10.0 |     36.2 |      145.6 |         131.5 |   +10.7 |
|              |       |          |              |    25.0 |     51.2 |      161.3 |         147.7 |    +9.3 |
|              |       |          |              |    50.0 |     76.2 |      187.5 |         174.5 |    +7.5 |
|              |       |          |              |   100.0 |    126.2 |      239.9 |         227.7 |    +5.4 |
| scl_dlatch_r | D->Q  |    18.83 |        26.18 |     0.0 |     26.2 |       77.1 |          79.8 |    -3.3 |
|              |       |          |              |    10.0 |     36.2 |       87.6 |          90.3 |    -3.0 |
|              |       |          |              |    25.0 |     51.2 |      103.3 |         106.2 |    -2.7 |
|              |       |          |              |    50.0 |     76.2 |      129.5 |         132.5 |    -2.2 |
|              |       |          |              |   100.0 |    126.2 |      181.9 |         184.9 |    -1.6 |
| scl_dff_r    | CK->Q |    18.83 |        28.60 |     0.0 |     28.6 |      137.7 |         123.3 |   +11.7 |
|              |       |          |              |    10.0 |     38.6 |      148.2 |         134.2 |   +10.4 |
|              |       |          |              |    25.0 |     53.6 |      163.9 |         150.4 |    +9.0 |
|              |       |          |              |    50.0 |     78.6 |      190.1 |         176.9 |    +7.5 |
|              |       |          |              |   100.0 |    128.6 |      242.5 |         229.2 |    +5.8 |

| cell         | arc   | worst \|error\| % |
| ------------ | ----- | ----------------: |
| scl_dlatch_r | CK->Q |              12.0 |
| scl_dlatch_r | D->Q  |               3.3 |
| scl_dff_r    | CK->Q |              11.7 |

Worst CK->Q |error| (libcheck's c2q_model_worst_pct): 12.0 %.

Worst D->Q |error|: 3.3 %.

## ss_1p08V_125C

`/tmp/lt-samples/ebcml_ss_1p08V_125C.lib`: 6 cells, 18 timing groups; wall 0 s with 2 jobs, 0 ngspice runs (cached points are not runs); 4 points re-run at 1/sqrt(2) x the time step after "timestep too small". C_OX = 11.84 fF/µm² (decks/gate_cox.sp).

### Cells and pin capacitance

Pin capacitance: charge into the P side over the input ramp / its step, median over the grid (rise/fall). eq. (6.13): 2/3 W_n L_n C_OX per gate on the pin's P node.

| cell         |  Iss (µA) | Vswing (mV) | arcs | pin          | C meas (fF) rise/fall | C eq. 6.13 (fF) | meas / 6.13 | wall (s) |
| ------------ | --------: | ----------: | ---: | ------------ | --------------------: | --------------: | ----------: | -------: |
| scl_buf_r    |     200.0 |       654.7 |    1 | A            |   27.95 (27.82/28.08) |           24.81 |        1.13 |      0.0 |
| scl_inv_r    |     200.0 |       654.7 |    1 | A            |   27.95 (27.82/28.08) |           24.81 |        1.13 |      0.0 |
| scl_and2_r   |     200.0 |       652.4 |    2 | A            |   26.42 (26.47/26.37) |           23.17 |        1.14 |      0.0 |
|              |           |             |      | B            |   28.04 (30.24/25.85) |           23.17 |        1.21 |          |
| scl_dlatch_r |     200.0 |       655.3 |    5 | D            |   24.62 (24.63/24.60) |           22.80 |        1.08 |      0.1 |
|              |           |             |      | CK           |   26.24 (28.07/24.41) |           22.80 |        1.15 |          |
| scl_dff_r    |     200.0 |       655.3 |    4 | D            |   26.93 (27.49/26.38) |           22.80 |        1.18 |      0.1 |
|              |           |             |      | CK (2 gates) |   53.08 (56.46/49.69) |           45.61 |        1.16 |          |
| cml_latch_r  |     999.9 |       519.0 |    5 | D            |      8.19 (8.63/7.75) |         - (npn) |           - |      0.0 |
|              |           |             |      | CK           |      2.76 (3.17/2.34) |         - (npn) |           - |          |

### Delays below zero

Each is written with this measured reason beside it in its cell (a delay below zero without one is refused).

- scl_and2_r B->Z: 9 of 176 cell_rise/cell_fall values below 0, down to -115.76 ps at 2400 ps, 0 fF: the output crossed its 50 % while B was 18.9 mV short of its zero (of +-326 mV: 47.1 % into its ramp).
- scl_dlatch_r CK->Q: 14 of 176 cell_rise/cell_fall values below 0, down to -203.91 ps at 2400 ps, 0 fF: the output crossed its 50 % while CK was 33.4 mV short of its zero (of +-328 mV: 44.9 % into its ramp); the latch's static clock threshold is -108.4 mV (33.5 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention).
- scl_dff_r CK->Q: 14 of 176 cell_rise/cell_fall values below 0, down to -199.21 ps at 2400 ps, 0 fF: the output crossed its 50 % while CK was 32.6 mV short of its zero (of +-328 mV: 45.0 % into its ramp).

### Setup and hold: both criteria

Ranges over the constraint grid (clock x data transition); the middle point is index [2][2]. pass-fail: the output reaches 90 % of its new level by the end of the window; 10 %: clock-to-Q pushout ≤ 10 % (latch setup: D->Q pushout; latch hold: the data edge adds ≤ 10 % of the swing to the held output's disturbance). The library carries the 10 % column.

| cell         | check         | data | pass-fail (ps) |      10 % (ps) |   10 % − pass-fail (ps) | middle point p-f / 10 % |   bracket ≤ (ps) | transients |
| ------------ | ------------- | ---- | -------------: | -------------: | ----------------------: | ----------------------: | ---------------: | ---------: |
| scl_dlatch_r | setup_falling | rise |   31.7 .. 79.3 |  37.3 .. 116.2 |             1.0 .. 61.2 |             59.9 / 61.2 |             0.49 |        308 |
| scl_dlatch_r | setup_falling | fall |   31.7 .. 79.3 |  37.3 .. 116.2 |             1.0 .. 61.2 |             59.9 / 61.2 |             0.49 |        308 |
| scl_dlatch_r | hold_falling  | rise | -79.7 .. -32.2 |   5.5 .. 160.2 |           80.6 .. 233.6 |            -60.3 / 38.7 |             0.49 |        438 |
| scl_dlatch_r | hold_falling  | fall | -79.7 .. -32.2 |   5.5 .. 160.2 |           80.6 .. 233.6 |            -60.3 / 38.7 |             0.49 |        438 |
| scl_dff_r    | setup_rising  | rise |   23.5 .. 82.4 | 159.7 .. 280.8 |           99.8 .. 239.6 |            56.2 / 185.9 |             0.44 |        375 |
| scl_dff_r    | setup_rising  | fall |   23.5 .. 82.4 | 159.7 .. 280.8 |           99.8 .. 239.6 |            56.2 / 185.9 |             0.44 |        375 |
| scl_dff_r    | hold_rising   | rise |   -55.7 .. 3.1 |  -15.0 .. 80.5 |           38.1 .. 103.1 |            -30.9 / 20.9 |             0.49 |        405 |
| scl_dff_r    | hold_rising   | fall |   -55.7 .. 3.1 |  -15.0 .. 80.5 |           38.1 .. 103.1 |            -30.9 / 20.9 |             0.49 |        405 |
| cml_latch_r  | setup_falling | rise |     2.6 .. 9.2 |    5.4 .. 24.7 |             0.0 .. 22.1 |               5.4 / 5.4 |             0.38 |        152 |
| cml_latch_r  | setup_falling | fall |     2.6 .. 9.2 |    5.4 .. 24.7 |             0.0 .. 22.1 |               5.4 / 5.4 |             0.38 |        152 |
| cml_latch_r  | hold_falling  | rise |   -6.6 .. -1.8 |    1.8 .. 16.2 |             6.8 .. 22.5 |              -4.3 / 5.1 |             0.38 |        243 |
| cml_latch_r  | hold_falling  | fall |   -6.6 .. -1.8 |    1.8 .. 16.2 |             6.8 .. 22.5 |              -4.3 / 5.1 |             0.38 |        243 |

Bisection: requested resolution 0.50 ps, widest final bracket 0.49 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on scl_dlatch_r moved 8 values by at most 0.22 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on cml_latch_r moved 8 values by at most 0.00 ps. Stated absolute bound: ±2 ps.

### Error bound per arc

Direct ngspice at the midpoints between neighbouring index values against the table's bilinear interpolation there (what OpenSTA reads between grid points), worst over the group's tables (char/arc_error_bound.h); written on each timing group as `ebcml_interp_error_ps`, `ebcml_interp_error_pct` and `ebcml_repeatability_ps` (the first four points again at half the time step). % is relative to the ngspice value, or to the table's intrinsic value (smallest transition and load) where the value is smaller (a delay that crosses zero at a slow clock has no relative error of its own); setup, hold and pulse width are judged in ps. Re-measured: the non-monotonic steps in input transition found in the first tables, reproduced at half (then a quarter, ... down to 1/32 of) the time step and listed in `ebcml_remeasured`, or gone at the finer step (numerical: the finer values kept); constraint points off the smooth surface by more than the stated accuracy, re-run with half the step and half the bisection resolution.

| cell         | arc                 | off-grid points |   worst \|interp − ngspice\| (ps) | worst % | worst at                                            | repeatability (ps) | re-measured: steps reproduced / fixed | constraint points off surface / reproduced |
| ------------ | ------------------- | --------------: | --------------------------------: | ------: | --------------------------------------------------- | -----------------: | ------------------------------------: | -----------------------------------------: |
| scl_buf_r    | A->Z combinational  |              70 |                             22.49 |    4.48 | rise_transition 60 ps, 5 fF (51.1 vs 48.9 ps)       |              0.100 |                          40 / 4 of 44 |                                          - |
| scl_inv_r    | A->Z combinational  |              70 |                             22.49 |    4.48 | rise_transition 60 ps, 5 fF (51.1 vs 48.9 ps)       |              0.100 |                          40 / 4 of 44 |                                          - |
| scl_and2_r   | A->Z combinational  |              70 |                             24.65 |    7.23 | rise_transition 60 ps, 5 fF (56.2 vs 52.4 ps)       |              0.110 |                          42 / 2 of 43 |                                          - |
|              | B->Z combinational  |              70 |                             22.22 |    3.36 | rise_transition 240 ps, 37.5 fF (186.8 vs 180.7 ps) |              0.090 |                          42 / 0 of 41 |                                          - |
| scl_dlatch_r | D->Q combinational  |              70 |                             22.37 |    3.16 | rise_transition 240 ps, 17.5 fF (219.4 vs 212.7 ps) |              0.040 |                          38 / 8 of 40 |                                          - |
|              | CK->Q rising_edge   |              70 |                             14.13 |    4.42 | cell_rise 960 ps, 37.5 fF (127.6 vs 133.5 ps)       |              0.090 |                          48 / 4 of 50 |                                          - |
|              | CK->D setup_falling |               9 |                             10.17 |       - | rise_constraint 400 / 125 ps (61.3 vs 51.2 ps)      |              0.405 |                                     - |                                    28 / 28 |
|              | CK->D hold_falling  |               9 |                             19.28 |       - | rise_constraint 400 / 400 ps (97.0 vs 77.8 ps)      |              1.012 |                                     - |                                    22 / 22 |
|              | CK min_pulse_width  |               7 |                             30.55 |       - | rise_constraint 120 / 0 ps (230.6 vs 200.1 ps)      |              0.282 |                                     - |                                      8 / 8 |
| scl_dff_r    | CK->Q rising_edge   |              70 |                             14.48 |    4.25 | cell_rise 960 ps, 37.5 fF (133.1 vs 139.0 ps)       |              0.090 |                          48 / 0 of 48 |                                          - |
|              | CK->D setup_rising  |               9 |                             16.34 |       - | rise_constraint 400 / 400 ps (234.9 vs 218.6 ps)    |              0.809 |                                     - |                                    22 / 22 |
|              | CK->D hold_rising   |               9 |                              8.62 |       - | rise_constraint 400 / 125 ps (27.8 vs 36.4 ps)      |              0.366 |                                     - |                                    14 / 14 |
|              | CK min_pulse_width  |               7 |                             20.53 |       - | fall_constraint 120 / 0 ps (220.6 vs 200.1 ps)      |              0.885 |                                     - |                                    16 / 16 |
| cml_latch_r  | D->Q combinational  |              30 |                              0.34 |    2.41 | rise_transition 8 ps, 2.5 fF (7.6 vs 7.4 ps)        |              0.064 |                            4 / 2 of 4 |                                          - |
|              | CK->Q rising_edge   |              30 |                              0.27 |    2.20 | cell_rise 52.5 ps, 15 fF (7.5 vs 7.7 ps)            |              0.063 |                          22 / 6 of 26 |                                          - |
|              | CK->D setup_falling |               4 |                              5.30 |       - | rise_constraint 42.5 / 12.5 ps (12.6 vs 7.3 ps)     |              0.359 |                                     - |                                      8 / 8 |
|              | CK->D hold_falling  |               4 |                              2.94 |       - | rise_constraint 42.5 / 42.5 ps (13.0 vs 10.0 ps)    |              0.365 |                                     - |                                      0 / 0 |
|              | CK min_pulse_width  |               6 |                              0.35 |       - | rise_constraint 8 / 0 ps (13.8 vs 13.4 ps)          |              0.177 |                                     - |                                      1 / 1 |

Delay arcs: median of the worst % per arc 4.25 %, worst 7.23 % (scl_and2_r A->Z combinational), over 9 arcs; setup/hold/pulse width worst 30.55 ps.

### Minimum pulse width

Bisection on the clock pulse width (50 % to 50 %) with the constraints' 10 % criterion (char/pulse_width.h): a flip-flop's narrowest pulse that still moves the output to new data and keeps it; a latch's high pulse is the phase width of a two-phase chain of the latch itself (char/latch_chain.h: every stage's CK->Q within 1.1 x its own at a wide phase; the single latch's pulse where the chain races or 10 % of its CK->Q is below the stated accuracy, the npn13G2 latches). The narrowest pulse considered is the one whose ramps just meet (tck/0.6), so the width has a kink where the ramp takes over: the midpoint there carries the interpolation error of the latches' rows. Written as the clock pin's min_pulse_width group (rise_constraint = high, fall_constraint = low).

| cell         | pulse | clock transitions (ps)           | min pulse width (ps)                                    |
| ------------ | ----- | -------------------------------- | ------------------------------------------------------- |
| scl_dlatch_r | high  | 5, 10, 20, 40, 80, 160, 320, 600 | 189.2, 189.6, 190.3, 191.7, 194.5, 266.8, 533.4, 1000.1 |
| scl_dff_r    | high  | 5, 10, 20, 40, 80, 160, 320, 600 | 134.4, 135.0, 136.4, 140.2, 152.2, 266.8, 533.4, 1000.1 |
| scl_dff_r    | low   | 5, 10, 20, 40, 80, 160, 320, 600 | 169.5, 169.9, 170.8, 172.4, 174.5, 266.8, 533.4, 1000.1 |
| cml_latch_r  | high  | 3, 6, 10, 16, 25, 40, 65         | 10.1, 10.8, 16.8, 26.8, 41.8, 66.8, 108.4               |

### Static power per state and internal energy

`leakage_power` per input state (char/leakage_states.h: the supply power averaged once settled; a sequential cell's stored value measured both ways, the mean written); `cell_leakage_power` is their mean. Beside it the tail currents the bias run measured x the supply. internal_power (char/internal_power.h) = the supply energy of an output edge above the static power minus the 1/2 CL V^2 OpenSTA adds as switching power: a current-mode edge draws almost no net charge (rise / fall at the smallest transition and no load shown).

| cell         | states |  leakage mean (µW) |    min .. max (µW) |  stored 0/1 spread (µW) |  Vsup x tail currents (µW) | internal energy at the grid's [0][0] (fJ) |
| ------------ | -----: | -----------------: | -----------------: | ----------------------: | -------------------------: | ----------------------------------------: |
| scl_buf_r    |      2 |             215.98 |   215.98 .. 215.98 |                   0.000 |                     216.00 |                               0.08 / 0.08 |
| scl_inv_r    |      2 |             215.98 |   215.98 .. 215.98 |                   0.000 |                     216.00 |                               0.08 / 0.08 |
| scl_and2_r   |      4 |             218.62 |   215.89 .. 221.34 |                   0.000 |                     216.00 |                              4.73 / -4.66 |
| scl_dlatch_r |      4 |             216.27 |   216.22 .. 216.32 |                   0.288 |                     216.00 |                               0.02 / 0.02 |
| scl_dff_r    |      4 |             432.43 |   432.21 .. 432.65 |                   0.311 |                     432.00 |                               1.44 / 1.44 |
| cml_latch_r  |      4 |            5297.25 | 5292.09 .. 5302.40 |                   0.250 |                    2249.74 |                             -0.07 / -0.07 |

### Clock-to-Q vs the book's latch extension (eq. 6.14)

- fit scl_mux2_r A->Z: eq7.2-wn-per-swing (unseen region-M worst 1.39 % over 45 points; stated bound 1.40 %)
- fit scl_mux2_r S->Z: eq7.2-wn-per-swing (unseen region-M worst 1.94 % over 45 points; stated bound 1.98 %)

Prediction: CK->Q by eq. (6.11), the scl_mux2 select (lower-level) arc S -> Z fit; D->Q by eq. (6.12), its data (upper-level) arc A -> Z fit (step input); each by the calculator (`ebcml predict`) at the target Iss the latch is biased for and the swing it measures at this corner, for the MUX equally designed: the W_n the project's §7.3 sizing gives the latch's nominal point at the nominal corner, kept at every corner as the library keeps its netlist (not the netlist's own W_n, sized with 11 fingers by an earlier sizer, off the one-finger sizing curve the fit's k W_n term was identified on), and CL' = CL + C_input (eq. 6.14), C_input = the latch's measured D capacitance (the hold pair has the sampling pair's W_n, L_n). Measured: mean of cell_rise and cell_fall at the smallest input transition. A flip-flop's rising_edge CK->Q is its slave latch opening, so it is compared with the same latch prediction.

| cell         | arc   | W_n (um) | C_input (fF) | CL (fF) | CL' (fF) | model (ps) | measured (ps) | error % |
| ------------ | ----- | -------: | -----------: | ------: | -------: | ---------: | ------------: | ------: |
| scl_dlatch_r | CK->Q |    18.83 |        24.62 |     0.0 |     24.6 |      146.5 |         129.3 |   +13.3 |
|              |       |          |              |    10.0 |     34.6 |      158.0 |         141.2 |   +11.9 |
|              |       |          |              |    25.0 |     49.6 |      175.2 |         159.1 |   +10.2 |
|              |       |          |              |    50.0 |     74.6 |      203.9 |         188.6 |    +8.1 |
|              |       |          |              |   100.0 |    124.6 |      261.2 |         247.1 |    +5.7 |
| scl_dlatch_r | D->Q  |    18.83 |        24.62 |     0.0 |     24.6 |       82.6 |          85.1 |    -2.9 |
|              |       |          |              |    10.0 |     34.6 |       94.1 |          96.7 |    -2.7 |
|              |       |          |              |    25.0 |     49.6 |      111.3 |         114.2 |    -2.5 |
|              |       |          |              |    50.0 |     74.6 |      140.0 |         143.1 |    -2.2 |
|              |       |          |              |   100.0 |    124.6 |      197.3 |         200.8 |    -1.7 |
| scl_dff_r    | CK->Q |    18.83 |        26.93 |     0.0 |     26.9 |      149.2 |         132.1 |   +13.0 |
|              |       |          |              |    10.0 |     36.9 |      160.7 |         144.2 |   +11.4 |
|              |       |          |              |    25.0 |     51.9 |      177.9 |         162.1 |    +9.7 |
|              |       |          |              |    50.0 |     76.9 |      206.5 |         191.4 |    +7.9 |
|              |       |          |              |   100.0 |    126.9 |      263.9 |         249.1 |    +5.9 |

| cell         | arc   | worst \|error\| % |
| ------------ | ----- | ----------------: |
| scl_dlatch_r | CK->Q |              13.3 |
| scl_dlatch_r | D->Q  |               2.9 |
| scl_dff_r    | CK->Q |              13.0 |

Worst CK->Q |error| (libcheck's c2q_model_worst_pct): 13.3 %.

Worst D->Q |error|: 2.9 %.

## ff_1p32V_m40C

`/tmp/lt-samples/ebcml_ff_1p32V_m40C.lib`: 6 cells, 18 timing groups; wall 0 s with 2 jobs, 0 ngspice runs (cached points are not runs); 4 points re-run at 1/sqrt(2) x the time step after "timestep too small". C_OX = 13.2 fF/µm² (decks/gate_cox.sp).

### Cells and pin capacitance

Pin capacitance: charge into the P side over the input ramp / its step, median over the grid (rise/fall). eq. (6.13): 2/3 W_n L_n C_OX per gate on the pin's P node.

| cell         |  Iss (µA) | Vswing (mV) | arcs | pin          | C meas (fF) rise/fall | C eq. 6.13 (fF) | meas / 6.13 | wall (s) |
| ------------ | --------: | ----------: | ---: | ------------ | --------------------: | --------------: | ----------: | -------: |
| scl_buf_r    |     200.0 |       543.9 |    1 | A            |   31.91 (31.96/31.85) |           27.68 |        1.15 |      0.0 |
| scl_inv_r    |     200.0 |       543.9 |    1 | A            |   31.91 (31.96/31.85) |           27.68 |        1.15 |      0.0 |
| scl_and2_r   |     200.0 |       545.7 |    2 | A            |   30.13 (30.38/29.88) |           25.85 |        1.17 |      0.0 |
|              |           |             |      | B            |   31.98 (34.62/29.33) |           25.85 |        1.24 |          |
| scl_dlatch_r |     200.0 |       544.7 |    5 | D            |   28.05 (28.35/27.76) |           25.44 |        1.10 |      0.1 |
|              |           |             |      | CK           |   30.00 (32.36/27.64) |           25.44 |        1.18 |          |
| scl_dff_r    |     200.0 |       544.7 |    4 | D            |   30.53 (31.27/29.79) |           25.44 |        1.20 |      0.1 |
|              |           |             |      | CK (2 gates) |   60.65 (65.41/55.88) |           50.88 |        1.19 |          |
| cml_latch_r  |     999.8 |       479.0 |    5 | D            |      6.16 (6.30/6.02) |         - (npn) |           - |      0.0 |
|              |           |             |      | CK           |      1.89 (1.94/1.83) |         - (npn) |           - |          |

### Delays below zero

Each is written with this measured reason beside it in its cell (a delay below zero without one is refused).

- scl_and2_r B->Z: 13 of 176 cell_rise/cell_fall values below 0, down to -142.91 ps at 2400 ps, 0 fF: the output crossed its 50 % while B was 19.5 mV short of its zero (of +-273 mV: 46.4 % into its ramp).
- scl_dlatch_r CK->Q: 16 of 176 cell_rise/cell_fall values below 0, down to -223.35 ps at 2400 ps, 0 fF: the output crossed its 50 % while CK was 30.4 mV short of its zero (of +-272 mV: 44.4 % into its ramp); the latch's static clock threshold is -85.2 mV (34.4 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention).
- scl_dff_r CK->Q: 16 of 176 cell_rise/cell_fall values below 0, down to -220.15 ps at 2400 ps, 0 fF: the output crossed its 50 % while CK was 30.0 mV short of its zero (of +-272 mV: 44.5 % into its ramp).

### Setup and hold: both criteria

Ranges over the constraint grid (clock x data transition); the middle point is index [2][2]. pass-fail: the output reaches 90 % of its new level by the end of the window; 10 %: clock-to-Q pushout ≤ 10 % (latch setup: D->Q pushout; latch hold: the data edge adds ≤ 10 % of the swing to the held output's disturbance). The library carries the 10 % column.

| cell         | check         | data | pass-fail (ps) |      10 % (ps) |   10 % − pass-fail (ps) | middle point p-f / 10 % |   bracket ≤ (ps) | transients |
| ------------ | ------------- | ---- | -------------: | -------------: | ----------------------: | ----------------------: | ---------------: | ---------: |
| scl_dlatch_r | setup_falling | rise |   28.2 .. 66.1 |  32.6 .. 100.2 |             0.6 .. 56.7 |             48.3 / 49.2 |             0.49 |        307 |
| scl_dlatch_r | setup_falling | fall |   28.2 .. 66.1 |  32.6 .. 100.2 |             0.6 .. 56.7 |             48.3 / 49.2 |             0.49 |        307 |
| scl_dlatch_r | hold_falling  | rise | -66.1 .. -28.4 |   6.0 .. 159.9 |           68.2 .. 225.2 |            -48.8 / 40.1 |             0.49 |        438 |
| scl_dlatch_r | hold_falling  | fall | -66.1 .. -28.4 |   6.0 .. 159.9 |           68.2 .. 225.2 |            -48.8 / 40.1 |             0.49 |        438 |
| scl_dff_r    | setup_rising  | rise |   24.5 .. 75.9 | 149.2 .. 266.5 |           93.2 .. 224.3 |            47.0 / 161.5 |             0.48 |        374 |
| scl_dff_r    | setup_rising  | fall |   24.5 .. 75.9 | 149.2 .. 266.5 |           93.2 .. 224.3 |            47.0 / 161.5 |             0.48 |        374 |
| scl_dff_r    | hold_rising   | rise |  -47.4 .. -2.1 |  -11.2 .. 69.0 |           26.5 .. 103.6 |            -26.1 / 19.2 |             0.49 |        415 |
| scl_dff_r    | hold_rising   | fall |  -47.4 .. -2.1 |  -11.2 .. 69.0 |           26.5 .. 103.6 |            -26.1 / 19.2 |             0.49 |        415 |
| cml_latch_r  | setup_falling | rise |     5.0 .. 9.2 |    5.8 .. 19.1 |             0.0 .. 14.0 |               5.8 / 5.8 |             0.38 |        152 |
| cml_latch_r  | setup_falling | fall |     5.0 .. 9.2 |    5.8 .. 19.1 |             0.0 .. 14.0 |               5.8 / 5.8 |             0.38 |        152 |
| cml_latch_r  | hold_falling  | rise |   -6.3 .. -4.3 |     0.7 .. 9.9 |             5.7 .. 16.0 |              -4.7 / 2.9 |             0.38 |        243 |
| cml_latch_r  | hold_falling  | fall |   -6.3 .. -4.3 |     0.7 .. 9.9 |             5.7 .. 16.0 |              -4.7 / 2.9 |             0.38 |        243 |

Bisection: requested resolution 0.50 ps, widest final bracket 0.49 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on scl_dlatch_r moved 8 values by at most 0.00 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on cml_latch_r moved 8 values by at most 0.00 ps. Stated absolute bound: ±2 ps.

### Error bound per arc

Direct ngspice at the midpoints between neighbouring index values against the table's bilinear interpolation there (what OpenSTA reads between grid points), worst over the group's tables (char/arc_error_bound.h); written on each timing group as `ebcml_interp_error_ps`, `ebcml_interp_error_pct` and `ebcml_repeatability_ps` (the first four points again at half the time step). % is relative to the ngspice value, or to the table's intrinsic value (smallest transition and load) where the value is smaller (a delay that crosses zero at a slow clock has no relative error of its own); setup, hold and pulse width are judged in ps. Re-measured: the non-monotonic steps in input transition found in the first tables, reproduced at half (then a quarter, ... down to 1/32 of) the time step and listed in `ebcml_remeasured`, or gone at the finer step (numerical: the finer values kept); constraint points off the smooth surface by more than the stated accuracy, re-run with half the step and half the bisection resolution.

| cell         | arc                 | off-grid points |   worst \|interp − ngspice\| (ps) | worst % | worst at                                            | repeatability (ps) | re-measured: steps reproduced / fixed | constraint points off surface / reproduced |
| ------------ | ------------------- | --------------: | --------------------------------: | ------: | --------------------------------------------------- | -----------------: | ------------------------------------: | -----------------------------------------: |
| scl_buf_r    | A->Z combinational  |              70 |                             18.87 |    5.18 | rise_transition 30 ps, 5 fF (34.3 vs 32.6 ps)       |              0.123 |                         34 / 10 of 42 |                                          - |
| scl_inv_r    | A->Z combinational  |              70 |                             18.87 |    5.18 | rise_transition 30 ps, 5 fF (34.3 vs 32.6 ps)       |              0.123 |                         34 / 10 of 42 |                                          - |
| scl_and2_r   | A->Z combinational  |              70 |                             20.09 |    5.33 | rise_transition 60 ps, 5 fF (49.4 vs 46.9 ps)       |              0.097 |                          38 / 5 of 42 |                                          - |
|              | B->Z combinational  |              70 |                             19.27 |    3.69 | fall_transition 120 ps, 17.5 fF (106.7 vs 102.9 ps) |              0.149 |                          29 / 2 of 31 |                                          - |
| scl_dlatch_r | D->Q combinational  |              70 |                             21.49 |    2.73 | rise_transition 240 ps, 37.5 fF (228.4 vs 222.3 ps) |              0.099 |                          34 / 6 of 40 |                                          - |
|              | CK->Q rising_edge   |              70 |                              9.54 |    4.58 | cell_rise 960 ps, 37.5 fF (94.1 vs 99.3 ps)         |              0.100 |                          48 / 2 of 50 |                                          - |
|              | CK->D setup_falling |               9 |                              8.53 |       - | rise_constraint 400 / 30 ps (72.5 vs 64.0 ps)       |              0.221 |                                     - |                                    30 / 30 |
|              | CK->D hold_falling  |               9 |                             21.12 |       - | rise_constraint 400 / 400 ps (97.6 vs 76.5 ps)      |              0.607 |                                     - |                                    26 / 26 |
|              | CK min_pulse_width  |               7 |                             18.58 |       - | rise_constraint 120 / 0 ps (218.7 vs 200.1 ps)      |              0.315 |                                     - |                                      8 / 8 |
| scl_dff_r    | CK->Q rising_edge   |              70 |                              9.62 |    4.45 | cell_rise 960 ps, 37.5 fF (97.7 vs 103.0 ps)        |              0.082 |                          48 / 2 of 50 |                                          - |
|              | CK->D setup_rising  |               9 |                             18.06 |       - | rise_constraint 400 / 125 ps (191.8 vs 173.7 ps)    |              1.417 |                                     - |                                    18 / 20 |
|              | CK->D hold_rising   |               9 |                              6.89 |       - | rise_constraint 400 / 30 ps (11.7 vs 18.5 ps)       |              0.366 |                                     - |                                    14 / 14 |
|              | CK min_pulse_width  |               7 |                             10.00 |       - | fall_constraint 120 / 0 ps (210.1 vs 200.1 ps)      |              0.885 |                                     - |                                    16 / 16 |
| cml_latch_r  | D->Q combinational  |              30 |                              0.25 |    1.93 | rise_transition 8 ps, 7.5 fF (6.8 vs 6.6 ps)        |              0.075 |                            4 / 0 of 4 |                                          - |
|              | CK->Q rising_edge   |              30 |                              0.21 |    1.96 | rise_transition 8 ps, 7.5 fF (6.3 vs 6.1 ps)        |              0.075 |                          30 / 2 of 30 |                                          - |
|              | CK->D setup_falling |               4 |                              3.75 |       - | rise_constraint 42.5 / 12.5 ps (10.7 vs 6.9 ps)     |              0.359 |                                     - |                                      2 / 2 |
|              | CK->D hold_falling  |               4 |                              1.90 |       - | rise_constraint 42.5 / 42.5 ps (7.8 vs 5.9 ps)      |              0.359 |                                     - |                                      0 / 0 |
|              | CK min_pulse_width  |               6 |                              0.53 |       - | rise_constraint 4.5 / 0 ps (9.2 vs 8.7 ps)          |              0.354 |                                     - |                                      0 / 0 |

Delay arcs: median of the worst % per arc 4.45 %, worst 5.33 % (scl_and2_r A->Z combinational), over 9 arcs; setup/hold/pulse width worst 21.12 ps.

### Minimum pulse width

Bisection on the clock pulse width (50 % to 50 %) with the constraints' 10 % criterion (char/pulse_width.h): a flip-flop's narrowest pulse that still moves the output to new data and keeps it; a latch's high pulse is the phase width of a two-phase chain of the latch itself (char/latch_chain.h: every stage's CK->Q within 1.1 x its own at a wide phase; the single latch's pulse where the chain races or 10 % of its CK->Q is below the stated accuracy, the npn13G2 latches). The narrowest pulse considered is the one whose ramps just meet (tck/0.6), so the width has a kink where the ramp takes over: the midpoint there carries the interpolation error of the latches' rows. Written as the clock pin's min_pulse_width group (rise_constraint = high, fall_constraint = low).

| cell         | pulse | clock transitions (ps)           | min pulse width (ps)                                    |
| ------------ | ----- | -------------------------------- | ------------------------------------------------------- |
| scl_dlatch_r | high  | 5, 10, 20, 40, 80, 160, 320, 600 | 170.4, 170.5, 170.6, 170.8, 170.6, 266.8, 533.4, 1000.1 |
| scl_dff_r    | high  | 5, 10, 20, 40, 80, 160, 320, 600 | 115.3, 115.7, 116.6, 119.2, 133.4, 266.8, 533.4, 1000.1 |
| scl_dff_r    | low   | 5, 10, 20, 40, 80, 160, 320, 600 | 153.9, 154.1, 154.5, 154.9, 153.4, 266.8, 533.4, 1000.1 |
| cml_latch_r  | high  | 3, 6, 10, 16, 25, 40, 65         | 8.3, 10.1, 16.8, 26.8, 41.8, 66.8, 108.4                |

### Static power per state and internal energy

`leakage_power` per input state (char/leakage_states.h: the supply power averaged once settled; a sequential cell's stored value measured both ways, the mean written); `cell_leakage_power` is their mean. Beside it the tail currents the bias run measured x the supply. internal_power (char/internal_power.h) = the supply energy of an output edge above the static power minus the 1/2 CL V^2 OpenSTA adds as switching power: a current-mode edge draws almost no net charge (rise / fall at the smallest transition and no load shown).

| cell         | states |  leakage mean (µW) |    min .. max (µW) |  stored 0/1 spread (µW) |  Vsup x tail currents (µW) | internal energy at the grid's [0][0] (fJ) |
| ------------ | -----: | -----------------: | -----------------: | ----------------------: | -------------------------: | ----------------------------------------: |
| scl_buf_r    |      2 |             264.01 |   264.01 .. 264.01 |                   0.000 |                     264.01 |                               0.03 / 0.03 |
| scl_inv_r    |      2 |             264.01 |   264.01 .. 264.01 |                   0.000 |                     264.01 |                               0.03 / 0.03 |
| scl_and2_r   |      4 |             265.39 |   264.01 .. 266.76 |                   0.000 |                     264.01 |                              4.66 / -4.63 |
| scl_dlatch_r |      4 |             264.35 |   264.33 .. 264.38 |                   0.192 |                     264.00 |                             -0.03 / -0.03 |
| scl_dff_r    |      4 |             528.61 |   528.45 .. 528.76 |                   0.223 |                     528.01 |                               3.03 / 3.03 |
| cml_latch_r  |      4 |            8646.63 | 8646.20 .. 8647.06 |                   0.070 |                    2749.56 |                             -0.19 / -0.19 |

### Clock-to-Q vs the book's latch extension (eq. 6.14)

- fit scl_mux2_r A->Z: eq7.2-wn (unseen region-M worst 1.23 % over 50 points; stated bound 1.27 %)
- fit scl_mux2_r S->Z: eq7.2-wn-per-swing (unseen region-M worst 1.95 % over 50 points; stated bound 2.23 %)

Prediction: CK->Q by eq. (6.11), the scl_mux2 select (lower-level) arc S -> Z fit; D->Q by eq. (6.12), its data (upper-level) arc A -> Z fit (step input); each by the calculator (`ebcml predict`) at the target Iss the latch is biased for and the swing it measures at this corner, for the MUX equally designed: the W_n the project's §7.3 sizing gives the latch's nominal point at the nominal corner, kept at every corner as the library keeps its netlist (not the netlist's own W_n, sized with 11 fingers by an earlier sizer, off the one-finger sizing curve the fit's k W_n term was identified on), and CL' = CL + C_input (eq. 6.14), C_input = the latch's measured D capacitance (the hold pair has the sampling pair's W_n, L_n). Measured: mean of cell_rise and cell_fall at the smallest input transition. A flip-flop's rising_edge CK->Q is its slave latch opening, so it is compared with the same latch prediction.

| cell         | arc   | W_n (um) | C_input (fF) | CL (fF) | CL' (fF) | model (ps) | measured (ps) | error % |
| ------------ | ----- | -------: | -----------: | ------: | -------: | ---------: | ------------: | ------: |
| scl_dlatch_r | CK->Q |    18.83 |        28.05 |     0.0 |     28.1 |      125.1 |         114.4 |    +9.4 |
|              |       |          |              |    10.0 |     38.1 |      134.6 |         124.2 |    +8.4 |
|              |       |          |              |    25.0 |     53.1 |      148.9 |         138.8 |    +7.3 |
|              |       |          |              |    50.0 |     78.1 |      172.8 |         163.2 |    +5.9 |
|              |       |          |              |   100.0 |    128.1 |      220.4 |         211.5 |    +4.2 |
| scl_dlatch_r | D->Q  |    18.83 |        28.05 |     0.0 |     28.1 |       72.2 |          75.1 |    -3.8 |
|              |       |          |              |    10.0 |     38.1 |       81.7 |          84.7 |    -3.5 |
|              |       |          |              |    25.0 |     53.1 |       96.0 |          99.0 |    -3.1 |
|              |       |          |              |    50.0 |     78.1 |      119.8 |         122.9 |    -2.5 |
|              |       |          |              |   100.0 |    128.1 |      167.5 |         170.5 |    -1.8 |
| scl_dff_r    | CK->Q |    18.83 |        30.53 |     0.0 |     30.5 |      127.5 |         117.1 |    +8.9 |
|              |       |          |              |    10.0 |     40.5 |      137.0 |         126.9 |    +7.9 |
|              |       |          |              |    25.0 |     55.5 |      151.3 |         141.5 |    +6.9 |
|              |       |          |              |    50.0 |     80.5 |      175.1 |         165.4 |    +5.9 |
|              |       |          |              |   100.0 |    130.5 |      222.8 |         212.9 |    +4.7 |

| cell         | arc   | worst \|error\| % |
| ------------ | ----- | ----------------: |
| scl_dlatch_r | CK->Q |               9.4 |
| scl_dlatch_r | D->Q  |               3.8 |
| scl_dff_r    | CK->Q |               8.9 |

Worst CK->Q |error| (libcheck's c2q_model_worst_pct): 9.4 %.

Worst D->Q |error|: 3.8 %.

