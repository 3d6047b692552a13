# Liberty libraries of the cell set

Written by `ebcml liberty -o /tmp/merge-calc-libs --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --corner sf_1p20V_25C --corner fs_1p20V_25C` (src/study/liberty_libraries.cpp, src/char/liberty_run.cpp). Every table value is an ngspice measurement on the IHP SG13G2 kit; each cell is biased at the corner by Sizer::library_bias (netlist sizes, tail bias solved for Iss, or for the swing on PMOS loads). Conventions, grids and criteria are in each library's header.

Grids: transition {5, 20, 60, 150, 300} ps x load {0, 10, 30, 60, 120} fF per side; constraints clock {10, 60, 200} ps x data {10, 60, 200} ps at 30 fF.

| corner        | cells | left out | wall (s) | jobs | CK->Q model worst % | D->Q model worst % |
| ------------- | ----: | -------: | -------: | ---: | ------------------: | -----------------: |
| tt_1p20V_25C  |    18 |        0 |      603 |    3 |                14.7 |                4.5 |
| ss_1p08V_125C |    18 |        0 |      629 |    3 |                19.1 |                4.0 |
| ff_1p32V_m40C |    18 |        0 |      877 |    3 |                 9.1 |                5.1 |
| sf_1p20V_25C  |    18 |        0 |      790 |    3 |                15.0 |                3.7 |
| fs_1p20V_25C  |    18 |        0 |     1082 |    3 |                14.4 |                5.6 |

## tt_1p20V_25C

`/tmp/merge-calc-libs/ebcml_tt_1p20V_25C.lib`: 18 cells, 48 timing groups; wall 603 s with 3 jobs, 103 ngspice runs (cached points are not runs); 1 points re-run at 1/sqrt(2) x the time step after "timestep too small". C_OX = 12.55 fF/µm² (decks/gate_cox.sp).

### Cells and pin capacitance

Pin capacitance: charge into the P side over the input ramp / its step, median over the grid (rise/fall). eq. (6.13): 2/3 W_n L_n C_OX per gate on the pin's P node.

| cell         |  Iss (µA) | Vswing (mV) | arcs | pin          | C meas (fF) rise/fall | C eq. 6.13 (fF) | meas / 6.13 | wall (s) |
| ------------ | --------: | ----------: | ---: | ------------ | --------------------: | --------------: | ----------: | -------: |
| scl_buf_p    |     200.0 |       600.9 |    1 | A            |   33.91 (33.76/34.07) |           31.70 |        1.07 |      4.8 |
| scl_buf_r    |     200.0 |       598.0 |    1 | A            |   28.82 (28.86/28.79) |           26.30 |        1.10 |      0.0 |
| scl_inv_p    |     200.0 |       600.9 |    1 | A            |   33.91 (33.76/34.07) |           31.70 |        1.07 |      4.3 |
| scl_inv_r    |     200.0 |       598.0 |    1 | A            |   28.82 (28.86/28.79) |           26.30 |        1.10 |      0.0 |
| scl_buf_sf_p |     200.0 |       600.2 |    1 | A            |   42.72 (42.71/42.74) |           39.31 |        1.09 |      7.4 |
| scl_buf_sf_r |     200.0 |       598.7 |    1 | A            |   34.93 (35.43/34.43) |           30.35 |        1.15 |      5.9 |
| scl_mux2_p   |     200.0 |       599.8 |    4 | A            |   30.72 (31.01/30.44) |           28.83 |        1.07 |     17.9 |
|              |           |             |      | B            |   30.72 (31.01/30.44) |           28.83 |        1.07 |          |
|              |           |             |      | S            |   30.93 (33.33/28.54) |           28.83 |        1.07 |          |
| scl_mux2_r   |     200.0 |       598.9 |    4 | A            |   26.74 (27.10/26.38) |           24.56 |        1.09 |      0.0 |
|              |           |             |      | B            |   26.74 (27.10/26.38) |           24.56 |        1.09 |          |
|              |           |             |      | S            |   27.27 (29.59/24.96) |           24.56 |        1.11 |          |
| scl_xor2_p   |     200.0 |       599.9 |    4 | A (2 gates)  |   50.94 (51.29/50.60) |           57.96 |        0.88 |     17.3 |
|              |           |             |      | B            |   31.06 (33.46/28.67) |           28.98 |        1.07 |          |
| scl_xor2_r   |     200.0 |       598.9 |    4 | A (2 gates)  |   43.80 (44.57/43.03) |           49.48 |        0.89 |      0.0 |
|              |           |             |      | B            |   27.43 (29.75/25.11) |           24.74 |        1.11 |          |
| scl_and2_p   |     200.0 |       599.7 |    2 | A            |   31.41 (31.42/31.39) |           28.83 |        1.09 |      7.3 |
|              |           |             |      | B            |   31.35 (33.28/29.43) |           28.83 |        1.09 |          |
| scl_and2_r   |     200.0 |       598.9 |    2 | A            |   27.26 (27.44/27.08) |           24.56 |        1.11 |      0.0 |
|              |           |             |      | B            |   27.69 (29.64/25.73) |           24.56 |        1.13 |          |
| scl_dlatch_p |     200.0 |       599.7 |    4 | D            |   29.04 (29.50/28.57) |           28.47 |        1.02 |      0.0 |
|              |           |             |      | CK           |   30.53 (32.95/28.11) |           28.47 |        1.07 |          |
| scl_dlatch_r |     200.0 |       598.8 |    4 | D            |   25.27 (25.81/24.73) |           24.17 |        1.05 |      0.0 |
|              |           |             |      | CK           |   26.81 (29.10/24.51) |           24.17 |        1.11 |          |
| scl_dff_p    |     200.0 |       599.7 |    3 | D            |   29.18 (29.76/28.60) |           28.47 |        1.03 |    154.7 |
|              |           |             |      | CK (2 gates) |   62.79 (66.71/58.87) |           56.94 |        1.10 |          |
| scl_dff_r    |     200.0 |       598.8 |    3 | D            |   25.52 (26.26/24.78) |           24.17 |        1.06 |      0.0 |
|              |           |             |      | CK (2 gates) |   55.48 (59.50/51.46) |           48.35 |        1.15 |          |
| cml_latch_p  |     999.7 |       500.7 |    4 | D            |      7.26 (7.75/6.76) |         - (npn) |           - |    186.9 |
|              |           |             |      | CK           |      2.11 (2.62/1.60) |         - (npn) |           - |          |
| cml_latch_r  |     999.7 |       501.9 |    4 | D            |      7.29 (7.83/6.74) |         - (npn) |           - |    135.7 |
|              |           |             |      | CK           |      2.11 (2.61/1.60) |         - (npn) |           - |          |

### Delays below zero

Each is written with this measured reason beside it in its cell (a delay below zero without one is refused).

- cml_latch_p CK->Q: 12 of 50 cell_rise/cell_fall values below 0, down to -27.37 ps at 300 ps, 0 fF: the output crossed its 50 % while CK was 27.4 mV short of its zero (of +-250 mV: 44.5 % into its ramp); the latch's static clock threshold is -41.7 mV (41.7 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention).
- cml_latch_r CK->Q: 12 of 50 cell_rise/cell_fall values below 0, down to -31.16 ps at 300 ps, 0 fF: the output crossed its 50 % while CK was 31.3 mV short of its zero (of +-251 mV: 43.8 % into its ramp); the latch's static clock threshold is -40.6 mV (41.9 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention).

### Setup and hold: both criteria

Ranges over the constraint grid (clock x data transition); the middle point is index [1][1]. pass-fail: the output reaches 90 % of its new level by the end of the window; 10 %: clock-to-Q pushout ≤ 10 % (latch setup: D->Q pushout; latch hold: the data edge adds ≤ 10 % of the swing to the held output's disturbance). The library carries the 10 % column.

| cell         | check         | data | pass-fail (ps) |      10 % (ps) |   10 % − pass-fail (ps) | middle point p-f / 10 % |   bracket ≤ (ps) | transients |
| ------------ | ------------- | ---- | -------------: | -------------: | ----------------------: | ----------------------: | ---------------: | ---------: |
| scl_dlatch_p | setup_falling | rise |   59.6 .. 83.6 |   60.5 .. 94.8 |             0.4 .. 14.3 |             69.6 / 72.3 |             0.44 |        161 |
| scl_dlatch_p | setup_falling | fall |   59.6 .. 83.6 |   60.5 .. 94.8 |             0.4 .. 14.3 |             69.6 / 72.3 |             0.44 |        161 |
| scl_dlatch_p | hold_falling  | rise | -84.0 .. -60.1 |    3.7 .. 44.8 |           84.9 .. 107.1 |            -69.6 / 18.5 |             0.44 |        243 |
| scl_dlatch_p | hold_falling  | fall | -84.0 .. -60.1 |    3.7 .. 44.8 |           84.9 .. 107.1 |            -69.6 / 18.5 |             0.44 |        243 |
| scl_dlatch_r | setup_falling | rise |   54.4 .. 72.9 |   55.3 .. 83.7 |             0.4 .. 14.3 |             61.7 / 64.3 |             0.44 |        165 |
| scl_dlatch_r | setup_falling | fall |   54.4 .. 72.9 |   55.3 .. 83.7 |             0.4 .. 14.3 |             61.7 / 64.3 |             0.44 |        165 |
| scl_dlatch_r | hold_falling  | rise | -72.9 .. -54.4 |    4.8 .. 42.4 |           74.5 .. 100.8 |            -61.7 / 16.3 |             0.44 |        243 |
| scl_dlatch_r | hold_falling  | fall | -72.9 .. -54.4 |    4.8 .. 42.4 |           74.5 .. 100.8 |            -61.7 / 16.3 |             0.44 |        243 |
| scl_dff_p    | setup_rising  | rise |   64.0 .. 88.7 | 167.4 .. 215.4 |          100.0 .. 131.0 |            74.5 / 194.1 |             0.44 |        211 |
| scl_dff_p    | setup_rising  | fall |   64.0 .. 88.7 | 167.4 .. 215.4 |          100.0 .. 131.0 |            74.5 / 194.1 |             0.44 |        211 |
| scl_dff_p    | hold_rising   | rise | -65.9 .. -38.7 |   -25.8 .. 8.7 |            36.5 .. 47.5 |           -52.2 / -11.4 |             0.44 |        205 |
| scl_dff_p    | hold_rising   | fall | -65.9 .. -38.7 |   -25.8 .. 8.7 |            36.5 .. 47.5 |           -52.2 / -11.4 |             0.44 |        205 |
| scl_dff_r    | setup_rising  | rise |   51.8 .. 72.2 | 151.6 .. 182.5 |           92.8 .. 116.8 |            60.9 / 166.5 |             0.44 |        207 |
| scl_dff_r    | setup_rising  | fall |   51.8 .. 72.2 | 151.6 .. 182.5 |           92.8 .. 116.8 |            60.9 / 166.5 |             0.44 |        207 |
| scl_dff_r    | hold_rising   | rise | -52.7 .. -30.0 |  -14.7 .. 15.7 |            35.0 .. 46.8 |            -42.8 / -2.3 |             0.44 |        215 |
| scl_dff_r    | hold_rising   | fall | -52.7 .. -30.0 |  -14.7 .. 15.7 |            35.0 .. 46.8 |            -42.8 / -2.3 |             0.44 |        215 |
| cml_latch_p  | setup_falling | rise |   -4.4 .. 15.7 |    0.4 .. 42.8 |             0.0 .. 47.2 |               9.5 / 9.5 |             0.44 |        166 |
| cml_latch_p  | setup_falling | fall |   -4.4 .. 15.7 |    0.4 .. 42.8 |             0.0 .. 47.2 |               9.5 / 9.5 |             0.44 |        166 |
| cml_latch_p  | hold_falling  | rise |    -8.3 .. 6.0 |    1.8 .. 48.4 |             8.2 .. 52.2 |             -6.8 / 10.6 |             0.44 |        231 |
| cml_latch_p  | hold_falling  | fall |    -8.3 .. 6.0 |    1.8 .. 48.4 |             8.2 .. 52.2 |             -6.8 / 10.6 |             0.44 |        231 |
| cml_latch_r  | setup_falling | rise |   -7.1 .. 15.2 |   -1.6 .. 38.1 |             0.0 .. 45.2 |               8.3 / 8.3 |             0.44 |        155 |
| cml_latch_r  | setup_falling | fall |   -7.1 .. 15.2 |   -1.6 .. 38.1 |             0.0 .. 45.2 |               8.3 / 8.3 |             0.44 |        155 |
| cml_latch_r  | hold_falling  | rise |    -7.8 .. 8.7 |    2.5 .. 51.6 |             7.5 .. 51.4 |             -5.7 / 10.6 |             0.44 |        232 |
| cml_latch_r  | hold_falling  | fall |    -7.8 .. 8.7 |    2.5 .. 51.6 |             7.5 .. 51.4 |             -5.7 / 10.6 |             0.44 |        232 |

Bisection: requested resolution 0.50 ps, widest final bracket 0.44 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on scl_dlatch_p moved 8 values by at most 0.76 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on cml_latch_p moved 8 values by at most 0.00 ps. Stated absolute bound: ±2 ps.

### Clock-to-Q vs the book's latch extension (eq. 6.14)

- fit scl_mux2_p A->Z: eq7.2-wn-per-swing (unseen region-M worst 1.70 % over 45 points; stated bound 3.30 %)
- fit scl_mux2_p S->Z: eq7.2-wn (unseen region-M worst 3.02 % over 45 points; stated bound 3.02 %)
- fit scl_mux2_r A->Z: eq7.2-wn (unseen region-M worst 1.20 % over 45 points; stated bound 1.20 %)
- fit scl_mux2_r S->Z: eq7.2-wn-per-swing (unseen region-M worst 1.91 % over 45 points; stated bound 2.04 %)

Prediction: CK->Q by eq. (6.11), the scl_mux2 select (lower-level) arc S -> Z fit; D->Q by eq. (6.12), its data (upper-level) arc A -> Z fit (step input); each by the calculator (`ebcml predict`) at the target Iss the latch is biased for and the swing it measures at this corner, for the MUX equally designed: the W_n the project's §7.3 sizing gives the latch's nominal point at the nominal corner, kept at every corner as the library keeps its netlist (not the netlist's own W_n, sized with 11 fingers by an earlier sizer, off the one-finger sizing curve the fit's k W_n term was identified on), and CL' = CL + C_input (eq. 6.14), C_input = the latch's measured D capacitance (the hold pair has the sampling pair's W_n, L_n). Measured: mean of cell_rise and cell_fall at the smallest input transition. A flip-flop's rising_edge CK->Q is its slave latch opening, so it is compared with the same latch prediction.

| cell         | arc   | W_n (um) | C_input (fF) | CL (fF) | CL' (fF) | model (ps) | measured (ps) | error % |
| ------------ | ----- | -------: | -----------: | ------: | -------: | ---------: | ------------: | ------: |
| scl_dlatch_p | CK->Q |    22.85 |        29.04 |     0.0 |     29.0 |      157.2 |         137.1 |   +14.7 |
|              |       |          |              |    10.0 |     39.0 |      167.7 |         148.1 |   +13.2 |
|              |       |          |              |    30.0 |     59.0 |      188.7 |         170.0 |   +11.0 |
|              |       |          |              |    60.0 |     89.0 |      220.2 |         202.4 |    +8.8 |
|              |       |          |              |   120.0 |    149.0 |      283.1 |         266.4 |    +6.3 |
| scl_dlatch_p | D->Q  |    22.85 |        29.04 |     0.0 |     29.0 |       90.9 |          95.1 |    -4.5 |
|              |       |          |              |    10.0 |     39.0 |      101.4 |         105.7 |    -4.1 |
|              |       |          |              |    30.0 |     59.0 |      122.4 |         126.7 |    -3.4 |
|              |       |          |              |    60.0 |     89.0 |      153.9 |         158.2 |    -2.8 |
|              |       |          |              |   120.0 |    149.0 |      216.8 |         220.9 |    -1.8 |
| scl_dlatch_r | CK->Q |    18.83 |        25.27 |     0.0 |     25.3 |      134.2 |         120.7 |   +11.2 |
|              |       |          |              |    10.0 |     35.3 |      144.7 |         131.5 |   +10.0 |
|              |       |          |              |    30.0 |     55.3 |      165.6 |         153.1 |    +8.2 |
|              |       |          |              |    60.0 |     85.3 |      197.1 |         185.2 |    +6.4 |
|              |       |          |              |   120.0 |    145.3 |      259.9 |         248.9 |    +4.4 |
| scl_dlatch_r | D->Q  |    18.83 |        25.27 |     0.0 |     25.3 |       76.2 |          79.8 |    -4.5 |
|              |       |          |              |    10.0 |     35.3 |       86.6 |          90.3 |    -4.1 |
|              |       |          |              |    30.0 |     55.3 |      107.6 |         111.4 |    -3.4 |
|              |       |          |              |    60.0 |     85.3 |      139.0 |         143.0 |    -2.8 |
|              |       |          |              |   120.0 |    145.3 |      201.9 |         205.7 |    -1.9 |
| scl_dff_p    | CK->Q |    22.85 |        29.18 |     0.0 |     29.2 |      157.4 |         138.7 |   +13.4 |
|              |       |          |              |    10.0 |     39.2 |      167.8 |         149.9 |   +12.0 |
|              |       |          |              |    30.0 |     59.2 |      188.8 |         171.6 |   +10.0 |
|              |       |          |              |    60.0 |     89.2 |      220.3 |         203.7 |    +8.2 |
|              |       |          |              |   120.0 |    149.2 |      283.3 |         266.9 |    +6.1 |
| scl_dff_r    | CK->Q |    18.83 |        25.52 |     0.0 |     25.5 |      134.5 |         123.3 |    +9.1 |
|              |       |          |              |    10.0 |     35.5 |      144.9 |         134.2 |    +8.0 |
|              |       |          |              |    30.0 |     55.5 |      165.9 |         155.7 |    +6.5 |
|              |       |          |              |    60.0 |     85.5 |      197.3 |         187.4 |    +5.3 |
|              |       |          |              |   120.0 |    145.5 |      260.2 |         250.1 |    +4.0 |

| cell         | arc   | worst \|error\| % |
| ------------ | ----- | ----------------: |
| scl_dlatch_p | CK->Q |              14.7 |
| scl_dlatch_p | D->Q  |               4.5 |
| scl_dlatch_r | CK->Q |              11.2 |
| scl_dlatch_r | D->Q  |               4.5 |
| scl_dff_p    | CK->Q |              13.4 |
| scl_dff_r    | CK->Q |               9.1 |

Worst CK->Q |error| (libcheck's c2q_model_worst_pct): 14.7 %.

Worst D->Q |error|: 4.5 %.

## ss_1p08V_125C

`/tmp/merge-calc-libs/ebcml_ss_1p08V_125C.lib`: 18 cells, 48 timing groups; wall 629 s with 3 jobs, 150 ngspice runs (cached points are not runs); 43 points re-run at 1/sqrt(2) x the time step after "timestep too small". C_OX = 11.84 fF/µm² (decks/gate_cox.sp).

### Cells and pin capacitance

Pin capacitance: charge into the P side over the input ramp / its step, median over the grid (rise/fall). eq. (6.13): 2/3 W_n L_n C_OX per gate on the pin's P node.

| cell         |  Iss (µA) | Vswing (mV) | arcs | pin          | C meas (fF) rise/fall | C eq. 6.13 (fF) | meas / 6.13 | wall (s) |
| ------------ | --------: | ----------: | ---: | ------------ | --------------------: | --------------: | ----------: | -------: |
| scl_buf_p    |     126.4 |       598.2 |    1 | A            |   29.96 (30.03/29.89) |           29.90 |        1.00 |      5.1 |
| scl_buf_r    |     200.0 |       654.7 |    1 | A            |   27.06 (27.02/27.11) |           24.81 |        1.09 |      0.0 |
| scl_inv_p    |     126.4 |       598.2 |    1 | A            |   29.96 (30.03/29.89) |           29.90 |        1.00 |      5.1 |
| scl_inv_r    |     200.0 |       654.7 |    1 | A            |   27.06 (27.02/27.11) |           24.81 |        1.09 |      0.0 |
| scl_buf_sf_p |     125.8 |       599.6 |    1 | A            |   37.11 (37.14/37.07) |           37.08 |        1.00 |      8.8 |
| scl_buf_sf_r |     200.0 |       640.4 |    1 | A            |   33.00 (33.33/32.68) |           28.63 |        1.15 |      6.2 |
| scl_mux2_p   |     126.8 |       598.5 |    4 | A            |   27.23 (27.62/26.83) |           27.19 |        1.00 |     19.3 |
|              |           |             |      | B            |   27.23 (27.62/26.83) |           27.19 |        1.00 |          |
|              |           |             |      | S            |   27.12 (28.45/25.79) |           27.19 |        1.00 |          |
| scl_mux2_r   |     200.0 |       653.3 |    4 | A            |   25.11 (25.37/24.86) |           23.17 |        1.08 |      0.0 |
|              |           |             |      | B            |   25.11 (25.37/24.86) |           23.17 |        1.08 |          |
|              |           |             |      | S            |   25.39 (27.15/23.62) |           23.17 |        1.10 |          |
| scl_xor2_p   |     126.9 |       598.4 |    4 | A (2 gates)  |   47.72 (47.79/47.65) |           54.68 |        0.87 |     16.0 |
|              |           |             |      | B            |   27.24 (28.57/25.92) |           27.34 |        1.00 |          |
| scl_xor2_r   |     200.0 |       651.3 |    4 | A (2 gates)  |   41.60 (42.26/40.94) |           46.67 |        0.89 |      0.0 |
|              |           |             |      | B            |   25.55 (27.32/23.77) |           23.34 |        1.09 |          |
| scl_and2_p   |     126.8 |       598.2 |    2 | A            |   27.75 (27.93/27.56) |           27.19 |        1.02 |      6.4 |
|              |           |             |      | B            |   27.47 (28.43/26.51) |           27.19 |        1.01 |          |
| scl_and2_r   |     200.0 |       652.4 |    2 | A            |   25.61 (25.69/25.52) |           23.17 |        1.11 |      0.0 |
|              |           |             |      | B            |   25.74 (27.23/24.25) |           23.17 |        1.11 |          |
| scl_dlatch_p |     126.6 |       598.1 |    4 | D            |   25.99 (26.41/25.57) |           26.86 |        0.97 |      0.0 |
|              |           |             |      | CK           |   26.82 (28.20/25.43) |           26.86 |        1.00 |          |
| scl_dlatch_r |     200.0 |       655.3 |    4 | D            |   23.80 (24.21/23.39) |           22.80 |        1.04 |      0.0 |
|              |           |             |      | CK           |   24.93 (26.67/23.19) |           22.80 |        1.09 |          |
| scl_dff_p    |     126.6 |       598.1 |    3 | D            |   26.09 (26.58/25.59) |           26.86 |        0.97 |    148.2 |
|              |           |             |      | CK (2 gates) |   54.60 (56.61/52.58) |           53.71 |        1.02 |          |
| scl_dff_r    |     200.0 |       655.3 |    3 | D            |   24.04 (24.62/23.46) |           22.80 |        1.05 |      0.0 |
|              |           |             |      | CK (2 gates) |   51.28 (53.89/48.67) |           45.61 |        1.12 |          |
| cml_latch_p  |     999.9 |       718.3 |    4 | D            |      7.93 (8.88/6.99) |         - (npn) |           - |    240.6 |
|              |           |             |      | CK           |      2.45 (3.25/1.66) |         - (npn) |           - |          |
| cml_latch_r  |     999.9 |       519.0 |    4 | D            |      8.28 (9.74/6.82) |         - (npn) |           - |    104.3 |
|              |           |             |      | CK           |      2.48 (3.63/1.33) |         - (npn) |           - |          |

### Delays below zero

Each is written with this measured reason beside it in its cell (a delay below zero without one is refused).

- cml_latch_p CK->Q: 4 of 50 cell_rise/cell_fall values below 0, down to -13.77 ps at 300 ps, 0 fF: the output crossed its 50 % while CK was 19.8 mV short of its zero (of +-359 mV: 47.2 % into its ramp); the latch's static clock threshold is -54.9 mV (42.4 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention).
- cml_latch_r CK->Q: 14 of 50 cell_rise/cell_fall values below 0, down to -46.83 ps at 300 ps, 0 fF: the output crossed its 50 % while CK was 48.6 mV short of its zero (of +-260 mV: 40.6 % into its ramp); the latch's static clock threshold is -68.7 mV (36.8 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention).

### Setup and hold: both criteria

Ranges over the constraint grid (clock x data transition); the middle point is index [1][1]. pass-fail: the output reaches 90 % of its new level by the end of the window; 10 %: clock-to-Q pushout ≤ 10 % (latch setup: D->Q pushout; latch hold: the data edge adds ≤ 10 % of the swing to the held output's disturbance). The library carries the 10 % column.

| cell         | check         | data |  pass-fail (ps) |      10 % (ps) |   10 % − pass-fail (ps) | middle point p-f / 10 % |   bracket ≤ (ps) | transients |
| ------------ | ------------- | ---- | --------------: | -------------: | ----------------------: | ----------------------: | ---------------: | ---------: |
| scl_dlatch_p | setup_falling | rise |   88.9 .. 136.4 |  90.8 .. 153.9 |             1.8 .. 17.5 |           112.8 / 118.1 |             0.50 |        179 |
| scl_dlatch_p | setup_falling | fall |   88.9 .. 136.4 |  90.8 .. 153.9 |             1.8 .. 17.5 |           112.8 / 118.1 |             0.50 |        179 |
| scl_dlatch_p | hold_falling  | rise | -135.9 .. -88.5 |    3.9 .. 50.2 |          130.4 .. 144.6 |           -112.0 / 23.5 |             0.50 |        243 |
| scl_dlatch_p | hold_falling  | fall | -135.9 .. -88.5 |    3.9 .. 50.2 |          130.4 .. 144.6 |           -112.0 / 23.5 |             0.50 |        243 |
| scl_dlatch_r | setup_falling | rise |    59.3 .. 79.3 |   61.4 .. 98.4 |             0.8 .. 19.0 |             67.4 / 70.8 |             0.44 |        164 |
| scl_dlatch_r | setup_falling | fall |    59.3 .. 79.3 |   61.4 .. 98.4 |             0.8 .. 19.0 |             67.4 / 70.8 |             0.44 |        164 |
| scl_dlatch_r | hold_falling  | rise |  -79.7 .. -59.7 |    5.2 .. 44.0 |           80.6 .. 105.1 |            -67.4 / 18.2 |             0.44 |        243 |
| scl_dlatch_r | hold_falling  | fall |  -79.7 .. -59.7 |    5.2 .. 44.0 |           80.6 .. 105.1 |            -67.4 / 18.2 |             0.44 |        243 |
| scl_dff_p    | setup_rising  | rise |   94.0 .. 141.5 | 259.0 .. 352.1 |          165.0 .. 212.8 |           117.7 / 302.7 |             0.50 |        216 |
| scl_dff_p    | setup_rising  | fall |   94.0 .. 141.5 | 259.0 .. 352.1 |          165.0 .. 212.8 |           117.7 / 302.7 |             0.50 |        216 |
| scl_dff_p    | hold_rising   | rise | -103.2 .. -62.2 |   -41.5 .. 9.5 |            55.3 .. 74.4 |           -83.2 / -24.8 |             0.50 |        203 |
| scl_dff_p    | hold_rising   | fall | -103.2 .. -62.2 |   -41.5 .. 9.5 |            55.3 .. 74.4 |           -83.2 / -24.8 |             0.50 |        203 |
| scl_dff_r    | setup_rising  | rise |    56.2 .. 77.3 | 159.5 .. 200.7 |           99.6 .. 129.7 |            65.5 / 178.2 |             0.44 |        208 |
| scl_dff_r    | setup_rising  | fall |    56.2 .. 77.3 | 159.5 .. 200.7 |           99.6 .. 129.7 |            65.5 / 178.2 |             0.44 |        208 |
| scl_dff_r    | hold_rising   | rise |  -56.3 .. -30.9 |  -14.7 .. 20.9 |            38.3 .. 51.8 |            -45.0 / -0.4 |             0.44 |        222 |
| scl_dff_r    | hold_rising   | fall |  -56.3 .. -30.9 |  -14.7 .. 20.9 |            38.3 .. 51.8 |            -45.0 / -0.4 |             0.44 |        222 |
| cml_latch_p  | setup_falling | rise |     5.6 .. 19.2 |    8.5 .. 34.5 |             0.0 .. 29.0 |             11.4 / 11.4 |             0.44 |        149 |
| cml_latch_p  | setup_falling | fall |     5.6 .. 19.2 |    8.5 .. 34.5 |             0.0 .. 29.0 |             11.4 / 11.4 |             0.44 |        149 |
| cml_latch_p  | hold_falling  | rise |   -14.8 .. -4.8 |    1.8 .. 37.7 |            11.8 .. 50.1 |              -9.8 / 8.7 |             0.44 |        243 |
| cml_latch_p  | hold_falling  | fall |   -14.8 .. -4.8 |    1.8 .. 37.7 |            11.8 .. 50.1 |              -9.8 / 8.7 |             0.44 |        243 |
| cml_latch_r  | setup_falling | rise |   -17.1 .. 11.8 |   -9.4 .. 38.5 |             0.0 .. 55.5 |               7.2 / 7.2 |             0.44 |        159 |
| cml_latch_r  | setup_falling | fall |   -17.1 .. 11.8 |   -9.4 .. 38.5 |             0.0 .. 55.5 |               7.2 / 7.2 |             0.44 |        159 |
| cml_latch_r  | hold_falling  | rise |    -5.9 .. 18.6 |    3.2 .. 67.0 |             8.2 .. 63.1 |             -4.5 / 14.4 |             0.44 |        233 |
| cml_latch_r  | hold_falling  | fall |    -5.9 .. 18.6 |    3.2 .. 67.0 |             8.2 .. 63.1 |             -4.5 / 14.4 |             0.44 |        233 |

Bisection: requested resolution 0.50 ps, widest final bracket 0.50 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on scl_dlatch_p moved 8 values by at most 0.00 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on cml_latch_p moved 8 values by at most 0.00 ps. Stated absolute bound: ±2 ps.

### Clock-to-Q vs the book's latch extension (eq. 6.14)

- fit scl_mux2_p A->Z: eq7.2-wn (unseen region-M worst 1.72 % over 50 points; stated bound 1.94 %)
- fit scl_mux2_p S->Z: eq7.2-wn (unseen region-M worst 4.02 % over 50 points; stated bound 4.67 %)
- fit scl_mux2_r A->Z: eq7.2-wn-per-swing (unseen region-M worst 1.39 % over 45 points; stated bound 1.39 %)
- fit scl_mux2_r S->Z: eq7.2-wn-per-swing (unseen region-M worst 1.94 % over 45 points; stated bound 1.94 %)

Prediction: CK->Q by eq. (6.11), the scl_mux2 select (lower-level) arc S -> Z fit; D->Q by eq. (6.12), its data (upper-level) arc A -> Z fit (step input); each by the calculator (`ebcml predict`) at the target Iss the latch is biased for and the swing it measures at this corner, for the MUX equally designed: the W_n the project's §7.3 sizing gives the latch's nominal point at the nominal corner, kept at every corner as the library keeps its netlist (not the netlist's own W_n, sized with 11 fingers by an earlier sizer, off the one-finger sizing curve the fit's k W_n term was identified on), and CL' = CL + C_input (eq. 6.14), C_input = the latch's measured D capacitance (the hold pair has the sampling pair's W_n, L_n). Measured: mean of cell_rise and cell_fall at the smallest input transition. A flip-flop's rising_edge CK->Q is its slave latch opening, so it is compared with the same latch prediction.

| cell         | arc   | W_n (um) | C_input (fF) | CL (fF) | CL' (fF) | model (ps) | measured (ps) | error % |
| ------------ | ----- | -------: | -----------: | ------: | -------: | ---------: | ------------: | ------: |
| scl_dlatch_p | CK->Q |    22.85 |        25.99 |     0.0 |     26.0 |      246.3 |         206.8 |   +19.1 |
|              |       |          |              |    10.0 |     36.0 |      262.8 |         224.4 |   +17.1 |
|              |       |          |              |    30.0 |     56.0 |      295.9 |         259.1 |   +14.2 |
|              |       |          |              |    60.0 |     86.0 |      345.5 |         310.3 |   +11.3 |
|              |       |          |              |   120.0 |    146.0 |      444.7 |         411.4 |    +8.1 |
| scl_dlatch_p | D->Q  |    22.85 |        25.99 |     0.0 |     26.0 |      141.0 |         146.5 |    -3.8 |
|              |       |          |              |    10.0 |     36.0 |      157.5 |         163.1 |    -3.4 |
|              |       |          |              |    30.0 |     56.0 |      190.6 |         196.3 |    -2.9 |
|              |       |          |              |    60.0 |     86.0 |      240.2 |         246.0 |    -2.4 |
|              |       |          |              |   120.0 |    146.0 |      339.4 |         344.9 |    -1.6 |
| scl_dlatch_r | CK->Q |    18.83 |        23.80 |     0.0 |     23.8 |      145.6 |         129.3 |   +12.6 |
|              |       |          |              |    10.0 |     33.8 |      157.1 |         141.2 |   +11.2 |
|              |       |          |              |    30.0 |     53.8 |      180.0 |         165.0 |    +9.1 |
|              |       |          |              |    60.0 |     83.8 |      214.4 |         200.3 |    +7.0 |
|              |       |          |              |   120.0 |    143.8 |      283.2 |         270.3 |    +4.8 |
| scl_dlatch_r | D->Q  |    18.83 |        23.80 |     0.0 |     23.8 |       81.7 |          85.1 |    -4.0 |
|              |       |          |              |    10.0 |     33.8 |       93.2 |          96.7 |    -3.7 |
|              |       |          |              |    30.0 |     53.8 |      116.1 |         120.0 |    -3.2 |
|              |       |          |              |    60.0 |     83.8 |      150.5 |         154.7 |    -2.7 |
|              |       |          |              |   120.0 |    143.8 |      219.3 |         223.8 |    -2.0 |
| scl_dff_p    | CK->Q |    22.85 |        26.09 |     0.0 |     26.1 |      246.4 |         208.7 |   +18.1 |
|              |       |          |              |    10.0 |     36.1 |      262.9 |         226.4 |   +16.2 |
|              |       |          |              |    30.0 |     56.1 |      296.0 |         261.0 |   +13.4 |
|              |       |          |              |    60.0 |     86.1 |      345.6 |         311.9 |   +10.8 |
|              |       |          |              |   120.0 |    146.1 |      444.8 |         412.3 |    +7.9 |
| scl_dff_r    | CK->Q |    18.83 |        24.04 |     0.0 |     24.0 |      145.9 |         132.1 |   +10.5 |
|              |       |          |              |    10.0 |     34.0 |      157.3 |         144.2 |    +9.1 |
|              |       |          |              |    30.0 |     54.0 |      180.3 |         168.0 |    +7.3 |
|              |       |          |              |    60.0 |     84.0 |      214.7 |         203.0 |    +5.8 |
|              |       |          |              |   120.0 |    144.0 |      283.5 |         272.1 |    +4.2 |

| cell         | arc   | worst \|error\| % |
| ------------ | ----- | ----------------: |
| scl_dlatch_p | CK->Q |              19.1 |
| scl_dlatch_p | D->Q  |               3.8 |
| scl_dlatch_r | CK->Q |              12.6 |
| scl_dlatch_r | D->Q  |               4.0 |
| scl_dff_p    | CK->Q |              18.1 |
| scl_dff_r    | CK->Q |              10.5 |

Worst CK->Q |error| (libcheck's c2q_model_worst_pct): 19.1 %.

Worst D->Q |error|: 4.0 %.

## ff_1p32V_m40C

`/tmp/merge-calc-libs/ebcml_ff_1p32V_m40C.lib`: 18 cells, 48 timing groups; wall 877 s with 3 jobs, 353 ngspice runs (cached points are not runs); 2 points re-run at 1/sqrt(2) x the time step after "timestep too small". C_OX = 13.2 fF/µm² (decks/gate_cox.sp).

### Cells and pin capacitance

Pin capacitance: charge into the P side over the input ramp / its step, median over the grid (rise/fall). eq. (6.13): 2/3 W_n L_n C_OX per gate on the pin's P node.

| cell         |  Iss (µA) | Vswing (mV) | arcs | pin          | C meas (fF) rise/fall | C eq. 6.13 (fF) | meas / 6.13 | wall (s) |
| ------------ | --------: | ----------: | ---: | ------------ | --------------------: | --------------: | ----------: | -------: |
| scl_buf_p    |     314.8 |       599.2 |    1 | A            |   38.76 (38.56/38.96) |           33.36 |        1.16 |      3.5 |
| scl_buf_r    |     200.0 |       543.9 |    1 | A            |   30.91 (31.05/30.76) |           27.68 |        1.12 |      2.9 |
| scl_inv_p    |     314.8 |       599.2 |    1 | A            |   38.76 (38.56/38.96) |           33.36 |        1.16 |      3.3 |
| scl_inv_r    |     200.0 |       543.9 |    1 | A            |   30.91 (31.05/30.76) |           27.68 |        1.12 |      2.9 |
| scl_buf_sf_p |     315.3 |       597.3 |    1 | A            |   49.30 (49.40/49.19) |           41.37 |        1.19 |      5.5 |
| scl_buf_sf_r |     200.0 |       550.2 |    1 | A            |   37.22 (37.88/36.57) |           31.94 |        1.17 |      5.0 |
| scl_mux2_p   |     315.1 |       599.3 |    4 | A            |   35.09 (35.37/34.81) |           30.34 |        1.16 |     16.4 |
|              |           |             |      | B            |   35.09 (35.37/34.81) |           30.34 |        1.16 |          |
|              |           |             |      | S            |   35.35 (38.70/31.99) |           30.34 |        1.17 |          |
| scl_mux2_r   |     200.0 |       545.3 |    4 | A            |   28.66 (29.14/28.19) |           25.85 |        1.11 |     15.6 |
|              |           |             |      | B            |   28.66 (29.14/28.19) |           25.85 |        1.11 |          |
|              |           |             |      | S            |   29.30 (31.92/26.68) |           25.85 |        1.13 |          |
| scl_xor2_p   |     315.0 |       599.3 |    4 | A (2 gates)  |   54.55 (55.13/53.97) |           60.99 |        0.89 |     14.0 |
|              |           |             |      | B            |   35.50 (38.87/32.12) |           30.50 |        1.16 |          |
| scl_xor2_r   |     200.0 |       545.9 |    4 | A (2 gates)  |   46.33 (47.19/45.48) |           52.07 |        0.89 |     11.4 |
|              |           |             |      | B            |   29.46 (32.08/26.83) |           26.03 |        1.13 |          |
| scl_and2_p   |     315.1 |       599.3 |    2 | A            |   35.85 (35.85/35.86) |           30.34 |        1.18 |      5.6 |
|              |           |             |      | B            |   36.01 (39.09/32.92) |           30.34 |        1.19 |          |
| scl_and2_r   |     200.0 |       545.7 |    2 | A            |   29.22 (29.50/28.93) |           25.85 |        1.13 |      4.7 |
|              |           |             |      | B            |   29.75 (32.00/27.51) |           25.85 |        1.15 |          |
| scl_dlatch_p |     315.3 |       599.2 |    4 | D            |   32.91 (33.42/32.40) |           29.96 |        1.10 |     68.4 |
|              |           |             |      | CK           |   34.78 (38.08/31.47) |           29.96 |        1.16 |          |
| scl_dlatch_r |     200.0 |       544.7 |    4 | D            |   27.03 (27.70/26.37) |           25.44 |        1.06 |     56.7 |
|              |           |             |      | CK           |   28.80 (31.39/26.21) |           25.44 |        1.13 |          |
| scl_dff_p    |     315.3 |       599.2 |    3 | D            |   33.10 (33.74/32.46) |           29.96 |        1.10 |    141.5 |
|              |           |             |      | CK (2 gates) |   72.13 (78.48/65.78) |           59.92 |        1.20 |          |
| scl_dff_r    |     200.0 |       544.7 |    3 | D            |   27.27 (28.14/26.41) |           25.44 |        1.07 |    122.2 |
|              |           |             |      | CK (2 gates) |   59.88 (64.62/55.14) |           50.88 |        1.18 |          |
| cml_latch_p  |     999.8 |       345.2 |    4 | D            |      6.67 (6.92/6.42) |         - (npn) |           - |    147.8 |
|              |           |             |      | CK           |      1.85 (2.15/1.56) |         - (npn) |           - |          |
| cml_latch_r  |     999.8 |       479.0 |    4 | D            |      6.35 (6.63/6.07) |         - (npn) |           - |     92.2 |
|              |           |             |      | CK           |      1.85 (2.05/1.64) |         - (npn) |           - |          |

### Delays below zero

Each is written with this measured reason beside it in its cell (a delay below zero without one is refused).

- cml_latch_p CK->Q: 18 of 50 cell_rise/cell_fall values below 0, down to -45.53 ps at 300 ps, 0 fF: the output crossed its 50 % while CK was 31.4 mV short of its zero (of +-173 mV: 40.9 % into its ramp); the latch's static clock threshold is -34.0 mV (40.2 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention).
- cml_latch_r CK->Q: 10 of 50 cell_rise/cell_fall values below 0, down to -22.94 ps at 300 ps, 0 fF: the output crossed its 50 % while CK was 22.0 mV short of its zero (of +-240 mV: 45.4 % into its ramp); the latch's static clock threshold is -25.3 mV (44.7 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention).

### Setup and hold: both criteria

Ranges over the constraint grid (clock x data transition); the middle point is index [1][1]. pass-fail: the output reaches 90 % of its new level by the end of the window; 10 %: clock-to-Q pushout ≤ 10 % (latch setup: D->Q pushout; latch hold: the data edge adds ≤ 10 % of the swing to the held output's disturbance). The library carries the 10 % column.

| cell         | check         | data | pass-fail (ps) |      10 % (ps) |   10 % − pass-fail (ps) | middle point p-f / 10 % |   bracket ≤ (ps) | transients |
| ------------ | ------------- | ---- | -------------: | -------------: | ----------------------: | ----------------------: | ---------------: | ---------: |
| scl_dlatch_p | setup_falling | rise |   32.1 .. 50.1 |   33.5 .. 56.3 |             0.4 .. 13.1 |             42.0 / 43.9 |             0.44 |        166 |
| scl_dlatch_p | setup_falling | fall |   32.1 .. 50.1 |   33.5 .. 56.3 |             0.4 .. 13.1 |             42.0 / 43.9 |             0.44 |        166 |
| scl_dlatch_p | hold_falling  | rise | -50.1 .. -32.1 |    7.0 .. 47.2 |            54.1 .. 90.5 |            -41.6 / 15.5 |             0.44 |        243 |
| scl_dlatch_p | hold_falling  | fall | -50.1 .. -32.1 |    7.0 .. 47.2 |            54.1 .. 90.5 |            -41.6 / 15.5 |             0.44 |        243 |
| scl_dlatch_r | setup_falling | rise |   48.3 .. 65.5 |   49.2 .. 74.6 |             0.8 .. 13.5 |             56.0 / 58.3 |             0.44 |        168 |
| scl_dlatch_r | setup_falling | fall |   48.3 .. 65.5 |   49.2 .. 74.6 |             0.8 .. 13.5 |             56.0 / 58.3 |             0.44 |        168 |
| scl_dlatch_r | hold_falling  | rise | -65.5 .. -48.3 |    5.9 .. 43.6 |            68.4 .. 98.4 |            -56.0 / 16.3 |             0.44 |        243 |
| scl_dlatch_r | hold_falling  | fall | -65.5 .. -48.3 |    5.9 .. 43.6 |            68.4 .. 98.4 |            -56.0 / 16.3 |             0.44 |        243 |
| scl_dff_p    | setup_rising  | rise |   35.0 .. 54.9 | 118.9 .. 142.1 |            75.8 .. 96.0 |            46.2 / 129.8 |             0.44 |        207 |
| scl_dff_p    | setup_rising  | fall |   35.0 .. 54.9 | 118.9 .. 142.1 |            75.8 .. 96.0 |            46.2 / 129.8 |             0.44 |        207 |
| scl_dff_p    | hold_rising   | rise | -39.0 .. -18.3 |   -7.5 .. 19.6 |            27.2 .. 41.9 |             -29.9 / 2.3 |             0.44 |        225 |
| scl_dff_p    | hold_rising   | fall | -39.0 .. -18.3 |   -7.5 .. 19.6 |            27.2 .. 41.9 |             -29.9 / 2.3 |             0.44 |        225 |
| scl_dff_r    | setup_rising  | rise |   47.0 .. 66.7 | 148.0 .. 173.0 |           93.2 .. 115.6 |            56.8 / 163.5 |             0.44 |        207 |
| scl_dff_r    | setup_rising  | fall |   47.0 .. 66.7 | 148.0 .. 173.0 |           93.2 .. 115.6 |            56.8 / 163.5 |             0.44 |        207 |
| scl_dff_r    | hold_rising   | rise | -47.5 .. -26.1 |  -10.3 .. 19.2 |            34.2 .. 48.0 |             -38.6 / 1.1 |             0.44 |        232 |
| scl_dff_r    | hold_rising   | fall | -47.5 .. -26.1 |  -10.3 .. 19.2 |            34.2 .. 48.0 |             -38.6 / 1.1 |             0.44 |        232 |
| cml_latch_p  | setup_falling | rise |  -17.1 .. 15.1 |   -9.4 .. 43.2 |             0.0 .. 60.3 |               7.6 / 7.6 |             0.44 |        159 |
| cml_latch_p  | setup_falling | fall |  -17.1 .. 15.1 |   -9.4 .. 43.2 |             0.0 .. 60.3 |               7.6 / 7.6 |             0.44 |        159 |
| cml_latch_p  | hold_falling  | rise |   -3.9 .. 19.4 |    2.1 .. 63.5 |             6.1 .. 59.1 |             -3.4 / 14.8 |             0.44 |        228 |
| cml_latch_p  | hold_falling  | fall |   -3.9 .. 19.4 |    2.1 .. 63.5 |             6.1 .. 59.1 |             -3.4 / 14.8 |             0.44 |        228 |
| cml_latch_r  | setup_falling | rise |   -2.0 .. 17.9 |    2.8 .. 37.3 |             0.0 .. 39.3 |               8.7 / 8.7 |             0.44 |        152 |
| cml_latch_r  | setup_falling | fall |   -2.0 .. 17.9 |    2.8 .. 37.3 |             0.0 .. 39.3 |               8.7 / 8.7 |             0.44 |        152 |
| cml_latch_r  | hold_falling  | rise |    -9.6 .. 3.6 |    1.4 .. 41.7 |             6.8 .. 46.6 |              -6.1 / 9.1 |             0.44 |        231 |
| cml_latch_r  | hold_falling  | fall |    -9.6 .. 3.6 |    1.4 .. 41.7 |             6.8 .. 46.6 |              -6.1 / 9.1 |             0.44 |        231 |

Bisection: requested resolution 0.50 ps, widest final bracket 0.44 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on scl_dlatch_p moved 8 values by at most 0.38 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on cml_latch_p moved 8 values by at most 0.00 ps. Stated absolute bound: ±2 ps.

### Clock-to-Q vs the book's latch extension (eq. 6.14)

- fit scl_mux2_p A->Z: eq7.2-wn-per-swing (unseen region-M worst 1.21 % over 45 points; stated bound 4.27 %)
- fit scl_mux2_p S->Z: eq7.2-wn (unseen region-M worst 2.10 % over 45 points; stated bound 5.49 %)
- fit scl_mux2_r A->Z: eq7.2-wn (unseen region-M worst 1.23 % over 50 points; stated bound 1.24 %)
- fit scl_mux2_r S->Z: eq7.2-wn-per-swing (unseen region-M worst 1.95 % over 50 points; stated bound 2.18 %)

Prediction: CK->Q by eq. (6.11), the scl_mux2 select (lower-level) arc S -> Z fit; D->Q by eq. (6.12), its data (upper-level) arc A -> Z fit (step input); each by the calculator (`ebcml predict`) at the target Iss the latch is biased for and the swing it measures at this corner, for the MUX equally designed: the W_n the project's §7.3 sizing gives the latch's nominal point at the nominal corner, kept at every corner as the library keeps its netlist (not the netlist's own W_n, sized with 11 fingers by an earlier sizer, off the one-finger sizing curve the fit's k W_n term was identified on), and CL' = CL + C_input (eq. 6.14), C_input = the latch's measured D capacitance (the hold pair has the sampling pair's W_n, L_n). Measured: mean of cell_rise and cell_fall at the smallest input transition. A flip-flop's rising_edge CK->Q is its slave latch opening, so it is compared with the same latch prediction.

| cell         | arc   | W_n (um) | C_input (fF) | CL (fF) | CL' (fF) | model (ps) | measured (ps) | error % |
| ------------ | ----- | -------: | -----------: | ------: | -------: | ---------: | ------------: | ------: |
| scl_dlatch_p | CK->Q |    22.85 |        32.91 |     0.0 |     32.9 |      101.5 |          93.1 |    +9.1 |
|              |       |          |              |    10.0 |     42.9 |      108.2 |         100.0 |    +8.2 |
|              |       |          |              |    30.0 |     62.9 |      121.5 |         113.8 |    +6.8 |
|              |       |          |              |    60.0 |     92.9 |      141.4 |         134.2 |    +5.4 |
|              |       |          |              |   120.0 |    152.9 |      181.3 |         174.6 |    +3.8 |
| scl_dlatch_p | D->Q  |    22.85 |        32.91 |     0.0 |     32.9 |       60.5 |          62.1 |    -2.6 |
|              |       |          |              |    10.0 |     42.9 |       67.1 |          68.8 |    -2.4 |
|              |       |          |              |    30.0 |     62.9 |       80.4 |          82.1 |    -2.1 |
|              |       |          |              |    60.0 |     92.9 |      100.4 |         102.1 |    -1.7 |
|              |       |          |              |   120.0 |    152.9 |      140.3 |         142.0 |    -1.2 |
| scl_dlatch_r | CK->Q |    18.83 |        27.03 |     0.0 |     27.0 |      124.1 |         114.4 |    +8.5 |
|              |       |          |              |    10.0 |     37.0 |      133.7 |         124.2 |    +7.6 |
|              |       |          |              |    30.0 |     57.0 |      152.7 |         143.7 |    +6.3 |
|              |       |          |              |    60.0 |     87.0 |      181.3 |         172.9 |    +4.9 |
|              |       |          |              |   120.0 |    147.0 |      238.5 |         230.7 |    +3.4 |
| scl_dlatch_r | D->Q  |    18.83 |        27.03 |     0.0 |     27.0 |       71.2 |          75.1 |    -5.1 |
|              |       |          |              |    10.0 |     37.0 |       80.7 |          84.7 |    -4.6 |
|              |       |          |              |    30.0 |     57.0 |       99.8 |         103.8 |    -3.9 |
|              |       |          |              |    60.0 |     87.0 |      128.4 |         132.5 |    -3.1 |
|              |       |          |              |   120.0 |    147.0 |      185.6 |         189.4 |    -2.0 |
| scl_dff_p    | CK->Q |    22.85 |        33.10 |     0.0 |     33.1 |      101.6 |          95.1 |    +6.9 |
|              |       |          |              |    10.0 |     43.1 |      108.3 |         102.0 |    +6.2 |
|              |       |          |              |    30.0 |     63.1 |      121.6 |         115.5 |    +5.2 |
|              |       |          |              |    60.0 |     93.1 |      141.6 |         135.6 |    +4.4 |
|              |       |          |              |   120.0 |    153.1 |      181.5 |         175.2 |    +3.6 |
| scl_dff_r    | CK->Q |    18.83 |        27.27 |     0.0 |     27.3 |      124.4 |         117.1 |    +6.2 |
|              |       |          |              |    10.0 |     37.3 |      133.9 |         126.9 |    +5.5 |
|              |       |          |              |    30.0 |     57.3 |      153.0 |         146.3 |    +4.5 |
|              |       |          |              |    60.0 |     87.3 |      181.6 |         175.0 |    +3.8 |
|              |       |          |              |   120.0 |    147.3 |      238.8 |         231.8 |    +3.0 |

| cell         | arc   | worst \|error\| % |
| ------------ | ----- | ----------------: |
| scl_dlatch_p | CK->Q |               9.1 |
| scl_dlatch_p | D->Q  |               2.6 |
| scl_dlatch_r | CK->Q |               8.5 |
| scl_dlatch_r | D->Q  |               5.1 |
| scl_dff_p    | CK->Q |               6.9 |
| scl_dff_r    | CK->Q |               6.2 |

Worst CK->Q |error| (libcheck's c2q_model_worst_pct): 9.1 %.

Worst D->Q |error|: 5.1 %.

## sf_1p20V_25C

`/tmp/merge-calc-libs/ebcml_sf_1p20V_25C.lib`: 18 cells, 48 timing groups; wall 790 s with 3 jobs, 346 ngspice runs (cached points are not runs); 2 points re-run at 1/sqrt(2) x the time step after "timestep too small". C_OX = 12.33 fF/µm² (decks/gate_cox.sp).

### Cells and pin capacitance

Pin capacitance: charge into the P side over the input ramp / its step, median over the grid (rise/fall). eq. (6.13): 2/3 W_n L_n C_OX per gate on the pin's P node.

| cell         |  Iss (µA) | Vswing (mV) | arcs | pin          | C meas (fF) rise/fall | C eq. 6.13 (fF) | meas / 6.13 | wall (s) |
| ------------ | --------: | ----------: | ---: | ------------ | --------------------: | --------------: | ----------: | -------: |
| scl_buf_p    |     223.4 |       597.4 |    1 | A            |   34.06 (33.91/34.21) |           31.14 |        1.09 |      3.2 |
| scl_buf_r    |     200.0 |       598.5 |    1 | A            |   28.38 (28.46/28.31) |           25.84 |        1.10 |      2.4 |
| scl_inv_p    |     223.4 |       597.4 |    1 | A            |   34.06 (33.91/34.21) |           31.14 |        1.09 |      3.4 |
| scl_inv_r    |     200.0 |       598.5 |    1 | A            |   28.38 (28.46/28.31) |           25.84 |        1.10 |      2.3 |
| scl_buf_sf_p |     224.1 |       599.7 |    1 | A            |   43.11 (43.17/43.05) |           38.62 |        1.12 |      5.1 |
| scl_buf_sf_r |     200.0 |       601.4 |    1 | A            |   34.41 (34.98/33.84) |           29.82 |        1.15 |      4.7 |
| scl_mux2_p   |     223.7 |       597.4 |    4 | A            |   30.84 (31.14/30.54) |           28.32 |        1.09 |     13.3 |
|              |           |             |      | B            |   30.84 (31.14/30.54) |           28.32 |        1.09 |          |
|              |           |             |      | S            |   31.20 (33.82/28.58) |           28.32 |        1.10 |          |
| scl_mux2_r   |     200.0 |       599.6 |    4 | A            |   26.33 (26.72/25.93) |           24.13 |        1.09 |     12.6 |
|              |           |             |      | B            |   26.33 (26.72/25.93) |           24.13 |        1.09 |          |
|              |           |             |      | S            |   26.93 (29.25/24.60) |           24.13 |        1.12 |          |
| scl_xor2_p   |     223.6 |       597.4 |    4 | A (2 gates)  |   50.31 (50.78/49.83) |           56.94 |        0.88 |     10.9 |
|              |           |             |      | B            |   31.33 (33.95/28.71) |           28.47 |        1.10 |          |
| scl_xor2_r   |     200.0 |       599.9 |    4 | A (2 gates)  |   43.11 (43.90/42.32) |           48.61 |        0.89 |      9.4 |
|              |           |             |      | B            |   27.08 (29.41/24.75) |           24.30 |        1.11 |          |
| scl_and2_p   |     223.7 |       597.4 |    2 | A            |   31.53 (31.56/31.51) |           28.32 |        1.11 |      4.3 |
|              |           |             |      | B            |   31.66 (33.83/29.49) |           28.32 |        1.12 |          |
| scl_and2_r   |     200.0 |       599.8 |    2 | A            |   26.84 (27.06/26.63) |           24.13 |        1.11 |      3.8 |
|              |           |             |      | B            |   27.33 (29.29/25.36) |           24.13 |        1.13 |          |
| scl_dlatch_p |     223.7 |       597.4 |    4 | D            |   29.11 (29.62/28.60) |           27.97 |        1.04 |     54.2 |
|              |           |             |      | CK           |   30.78 (33.40/28.16) |           27.97 |        1.10 |          |
| scl_dlatch_r |     200.0 |       599.4 |    4 | D            |   24.91 (25.50/24.32) |           23.75 |        1.05 |     48.5 |
|              |           |             |      | CK           |   26.50 (28.82/24.17) |           23.75 |        1.12 |          |
| scl_dff_p    |     223.7 |       597.4 |    3 | D            |   29.29 (29.91/28.67) |           27.97 |        1.05 |    101.1 |
|              |           |             |      | CK (2 gates) |   63.39 (67.77/59.01) |           55.94 |        1.13 |          |
| scl_dff_r    |     200.0 |       599.4 |    3 | D            |   25.17 (25.95/24.39) |           23.75 |        1.06 |     80.3 |
|              |           |             |      | CK (2 gates) |   54.73 (58.71/50.74) |           47.50 |        1.15 |          |
| cml_latch_p  |     999.7 |       432.3 |    4 | D            |      7.40 (7.97/6.82) |         - (npn) |           - |    119.8 |
|              |           |             |      | CK           |      2.11 (2.71/1.52) |         - (npn) |           - |          |
| cml_latch_r  |     999.7 |       501.9 |    4 | D            |      7.29 (7.83/6.74) |         - (npn) |           - |    145.4 |
|              |           |             |      | CK           |      2.11 (2.61/1.60) |         - (npn) |           - |          |

### Delays below zero

Each is written with this measured reason beside it in its cell (a delay below zero without one is refused).

- cml_latch_p CK->Q: 14 of 50 cell_rise/cell_fall values below 0, down to -41.13 ps at 300 ps, 0 fF: the output crossed its 50 % while CK was 35.6 mV short of its zero (of +-216 mV: 41.8 % into its ramp); the latch's static clock threshold is -47.3 mV (39.1 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention).
- cml_latch_r CK->Q: 12 of 50 cell_rise/cell_fall values below 0, down to -31.16 ps at 300 ps, 0 fF: the output crossed its 50 % while CK was 31.3 mV short of its zero (of +-251 mV: 43.8 % into its ramp); the latch's static clock threshold is -40.6 mV (41.9 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention).

### Setup and hold: both criteria

Ranges over the constraint grid (clock x data transition); the middle point is index [1][1]. pass-fail: the output reaches 90 % of its new level by the end of the window; 10 %: clock-to-Q pushout ≤ 10 % (latch setup: D->Q pushout; latch hold: the data edge adds ≤ 10 % of the swing to the held output's disturbance). The library carries the 10 % column.

| cell         | check         | data | pass-fail (ps) |      10 % (ps) |   10 % − pass-fail (ps) | middle point p-f / 10 % |   bracket ≤ (ps) | transients |
| ------------ | ------------- | ---- | -------------: | -------------: | ----------------------: | ----------------------: | ---------------: | ---------: |
| scl_dlatch_p | setup_falling | rise |   49.6 .. 72.5 |   50.5 .. 81.7 |             0.4 .. 13.9 |             59.8 / 62.1 |             0.44 |        165 |
| scl_dlatch_p | setup_falling | fall |   49.6 .. 72.5 |   50.5 .. 81.7 |             0.4 .. 13.9 |             59.8 / 62.1 |             0.44 |        165 |
| scl_dlatch_p | hold_falling  | rise | -72.5 .. -50.1 |    4.8 .. 45.6 |           74.5 .. 101.2 |            -59.8 / 18.5 |             0.44 |        243 |
| scl_dlatch_p | hold_falling  | fall | -72.5 .. -50.1 |    4.8 .. 45.6 |           74.5 .. 101.2 |            -59.8 / 18.5 |             0.44 |        243 |
| scl_dlatch_r | setup_falling | rise |   54.4 .. 72.9 |   54.9 .. 83.3 |             0.4 .. 13.9 |             61.7 / 64.0 |             0.44 |        163 |
| scl_dlatch_r | setup_falling | fall |   54.4 .. 72.9 |   54.9 .. 83.3 |             0.4 .. 13.9 |             61.7 / 64.0 |             0.44 |        163 |
| scl_dlatch_r | hold_falling  | rise | -72.9 .. -54.4 |    4.4 .. 41.3 |            74.5 .. 99.2 |            -61.7 / 16.3 |             0.44 |        243 |
| scl_dlatch_r | hold_falling  | fall | -72.9 .. -54.4 |    4.4 .. 41.3 |            74.5 .. 99.2 |            -61.7 / 16.3 |             0.44 |        243 |
| scl_dff_p    | setup_rising  | rise |   53.1 .. 76.6 | 149.6 .. 189.6 |           89.3 .. 120.0 |            63.6 / 169.9 |             0.44 |        207 |
| scl_dff_p    | setup_rising  | fall |   53.1 .. 76.6 | 149.6 .. 189.6 |           89.3 .. 120.0 |            63.6 / 169.9 |             0.44 |        207 |
| scl_dff_p    | hold_rising   | rise | -56.0 .. -30.0 |  -19.1 .. 13.9 |            33.1 .. 44.0 |            -44.3 / -5.7 |             0.44 |        215 |
| scl_dff_p    | hold_rising   | fall | -56.0 .. -30.0 |  -19.1 .. 13.9 |            33.1 .. 44.0 |            -44.3 / -5.7 |             0.44 |        215 |
| scl_dff_r    | setup_rising  | rise |   50.9 .. 71.8 | 147.6 .. 178.5 |           89.7 .. 113.5 |            60.2 / 163.1 |             0.44 |        207 |
| scl_dff_r    | setup_rising  | fall |   50.9 .. 71.8 | 147.6 .. 178.5 |           89.7 .. 113.5 |            60.2 / 163.1 |             0.44 |        207 |
| scl_dff_r    | hold_rising   | rise | -52.7 .. -29.6 |  -15.1 .. 14.8 |            33.9 .. 45.2 |            -42.4 / -2.6 |             0.44 |        215 |
| scl_dff_r    | hold_rising   | fall | -52.7 .. -29.6 |  -15.1 .. 14.8 |            33.9 .. 45.2 |            -42.4 / -2.6 |             0.44 |        215 |
| cml_latch_p  | setup_falling | rise |  -13.9 .. 13.8 |   -6.9 .. 45.6 |             0.0 .. 59.5 |               8.3 / 8.3 |             0.44 |        154 |
| cml_latch_p  | setup_falling | fall |  -13.9 .. 13.8 |   -6.9 .. 45.6 |             0.0 .. 59.5 |               8.3 / 8.3 |             0.44 |        154 |
| cml_latch_p  | hold_falling  | rise |   -5.5 .. 15.5 |    2.5 .. 60.7 |             7.9 .. 58.3 |             -4.9 / 13.6 |             0.44 |        233 |
| cml_latch_p  | hold_falling  | fall |   -5.5 .. 15.5 |    2.5 .. 60.7 |             7.9 .. 58.3 |             -4.9 / 13.6 |             0.44 |        233 |
| cml_latch_r  | setup_falling | rise |   -7.1 .. 15.2 |   -1.6 .. 38.1 |             0.0 .. 45.2 |               8.3 / 8.3 |             0.44 |        155 |
| cml_latch_r  | setup_falling | fall |   -7.1 .. 15.2 |   -1.6 .. 38.1 |             0.0 .. 45.2 |               8.3 / 8.3 |             0.44 |        155 |
| cml_latch_r  | hold_falling  | rise |    -7.8 .. 8.7 |    2.5 .. 51.6 |             7.5 .. 51.4 |             -5.7 / 10.6 |             0.44 |        232 |
| cml_latch_r  | hold_falling  | fall |    -7.8 .. 8.7 |    2.5 .. 51.6 |             7.5 .. 51.4 |             -5.7 / 10.6 |             0.44 |        232 |

Bisection: requested resolution 0.50 ps, widest final bracket 0.44 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on scl_dlatch_p moved 8 values by at most 0.76 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on cml_latch_p moved 8 values by at most 0.00 ps. Stated absolute bound: ±2 ps.

### Clock-to-Q vs the book's latch extension (eq. 6.14)

- fit scl_mux2_p A->Z: eq7.2-wn (unseen region-M worst 1.45 % over 45 points; stated bound 4.87 %)
- fit scl_mux2_p S->Z: eq7.2-wn (unseen region-M worst 3.05 % over 45 points; stated bound 3.24 %)
- fit scl_mux2_r A->Z: eq7.2-wn (unseen region-M worst 1.02 % over 50 points; stated bound 1.08 %)
- fit scl_mux2_r S->Z: eq7.2-wn-per-swing (unseen region-M worst 1.92 % over 50 points; stated bound 2.24 %)

Prediction: CK->Q by eq. (6.11), the scl_mux2 select (lower-level) arc S -> Z fit; D->Q by eq. (6.12), its data (upper-level) arc A -> Z fit (step input); each by the calculator (`ebcml predict`) at the target Iss the latch is biased for and the swing it measures at this corner, for the MUX equally designed: the W_n the project's §7.3 sizing gives the latch's nominal point at the nominal corner, kept at every corner as the library keeps its netlist (not the netlist's own W_n, sized with 11 fingers by an earlier sizer, off the one-finger sizing curve the fit's k W_n term was identified on), and CL' = CL + C_input (eq. 6.14), C_input = the latch's measured D capacitance (the hold pair has the sampling pair's W_n, L_n). Measured: mean of cell_rise and cell_fall at the smallest input transition. A flip-flop's rising_edge CK->Q is its slave latch opening, so it is compared with the same latch prediction.

| cell         | arc   | W_n (um) | C_input (fF) | CL (fF) | CL' (fF) | model (ps) | measured (ps) | error % |
| ------------ | ----- | -------: | -----------: | ------: | -------: | ---------: | ------------: | ------: |
| scl_dlatch_p | CK->Q |    22.85 |        29.11 |     0.0 |     29.1 |      140.8 |         122.4 |   +15.0 |
|              |       |          |              |    10.0 |     39.1 |      150.2 |         132.3 |   +13.5 |
|              |       |          |              |    30.0 |     59.1 |      168.9 |         151.7 |   +11.3 |
|              |       |          |              |    60.0 |     89.1 |      196.9 |         180.5 |    +9.1 |
|              |       |          |              |   120.0 |    149.1 |      253.0 |         237.5 |    +6.5 |
| scl_dlatch_p | D->Q  |    22.85 |        29.11 |     0.0 |     29.1 |       81.2 |          83.7 |    -3.0 |
|              |       |          |              |    10.0 |     39.1 |       90.5 |          93.1 |    -2.7 |
|              |       |          |              |    30.0 |     59.1 |      109.2 |         111.8 |    -2.3 |
|              |       |          |              |    60.0 |     89.1 |      137.2 |         139.9 |    -1.9 |
|              |       |          |              |   120.0 |    149.1 |      193.3 |         195.7 |    -1.2 |
| scl_dlatch_r | CK->Q |    18.83 |        24.91 |     0.0 |     24.9 |      134.9 |         119.5 |   +12.9 |
|              |       |          |              |    10.0 |     34.9 |      145.4 |         130.3 |   +11.6 |
|              |       |          |              |    30.0 |     54.9 |      166.4 |         151.8 |    +9.6 |
|              |       |          |              |    60.0 |     84.9 |      197.9 |         184.0 |    +7.5 |
|              |       |          |              |   120.0 |    144.9 |      260.8 |         247.7 |    +5.3 |
| scl_dlatch_r | D->Q  |    18.83 |        24.91 |     0.0 |     24.9 |       76.0 |          78.9 |    -3.7 |
|              |       |          |              |    10.0 |     34.9 |       86.5 |          89.5 |    -3.4 |
|              |       |          |              |    30.0 |     54.9 |      107.5 |         110.6 |    -2.8 |
|              |       |          |              |    60.0 |     84.9 |      138.9 |         142.1 |    -2.3 |
|              |       |          |              |   120.0 |    144.9 |      201.9 |         204.9 |    -1.5 |
| scl_dff_p    | CK->Q |    22.85 |        29.29 |     0.0 |     29.3 |      141.0 |         124.3 |   +13.4 |
|              |       |          |              |    10.0 |     39.3 |      150.3 |         134.2 |   +12.0 |
|              |       |          |              |    30.0 |     59.3 |      169.0 |         153.5 |   +10.1 |
|              |       |          |              |    60.0 |     89.3 |      197.1 |         181.9 |    +8.3 |
|              |       |          |              |   120.0 |    149.3 |      253.1 |         238.0 |    +6.3 |
| scl_dff_r    | CK->Q |    18.83 |        25.17 |     0.0 |     25.2 |      135.2 |         122.1 |   +10.7 |
|              |       |          |              |    10.0 |     35.2 |      145.7 |         133.1 |    +9.5 |
|              |       |          |              |    30.0 |     55.2 |      166.7 |         154.5 |    +7.9 |
|              |       |          |              |    60.0 |     85.2 |      198.2 |         186.1 |    +6.5 |
|              |       |          |              |   120.0 |    145.2 |      261.1 |         248.9 |    +4.9 |

| cell         | arc   | worst \|error\| % |
| ------------ | ----- | ----------------: |
| scl_dlatch_p | CK->Q |              15.0 |
| scl_dlatch_p | D->Q  |               3.0 |
| scl_dlatch_r | CK->Q |              12.9 |
| scl_dlatch_r | D->Q  |               3.7 |
| scl_dff_p    | CK->Q |              13.4 |
| scl_dff_r    | CK->Q |              10.7 |

Worst CK->Q |error| (libcheck's c2q_model_worst_pct): 15.0 %.

Worst D->Q |error|: 3.7 %.

## fs_1p20V_25C

`/tmp/merge-calc-libs/ebcml_fs_1p20V_25C.lib`: 18 cells, 48 timing groups; wall 1082 s with 3 jobs, 346 ngspice runs (cached points are not runs); 0 points re-run at 1/sqrt(2) x the time step after "timestep too small". C_OX = 12.77 fF/µm² (decks/gate_cox.sp).

### Cells and pin capacitance

Pin capacitance: charge into the P side over the input ramp / its step, median over the grid (rise/fall). eq. (6.13): 2/3 W_n L_n C_OX per gate on the pin's P node.

| cell         |  Iss (µA) | Vswing (mV) | arcs | pin          | C meas (fF) rise/fall | C eq. 6.13 (fF) | meas / 6.13 | wall (s) |
| ------------ | --------: | ----------: | ---: | ------------ | --------------------: | --------------: | ----------: | -------: |
| scl_buf_p    |     183.0 |       602.6 |    1 | A            |   33.96 (33.81/34.11) |           32.27 |        1.05 |      5.3 |
| scl_buf_r    |     200.0 |       597.8 |    1 | A            |   29.31 (29.32/29.29) |           26.78 |        1.09 |      3.5 |
| scl_inv_p    |     183.0 |       602.6 |    1 | A            |   33.96 (33.81/34.11) |           32.27 |        1.05 |      4.1 |
| scl_inv_r    |     200.0 |       597.8 |    1 | A            |   29.31 (29.32/29.29) |           26.78 |        1.09 |      3.0 |
| scl_buf_sf_p |     182.1 |       600.0 |    1 | A            |   42.57 (42.51/42.63) |           40.02 |        1.06 |      7.8 |
| scl_buf_sf_r |     200.0 |       598.4 |    1 | A            |   35.48 (35.93/35.03) |           30.90 |        1.15 |      6.7 |
| scl_mux2_p   |     183.2 |       602.5 |    4 | A            |   30.78 (31.06/30.50) |           29.35 |        1.05 |     22.3 |
|              |           |             |      | B            |   30.78 (31.06/30.50) |           29.35 |        1.05 |          |
|              |           |             |      | S            |   30.82 (33.05/28.58) |           29.35 |        1.05 |          |
| scl_mux2_r   |     200.0 |       598.6 |    4 | A            |   27.19 (27.53/26.85) |           25.01 |        1.09 |     21.0 |
|              |           |             |      | B            |   27.19 (27.53/26.85) |           25.01 |        1.09 |          |
|              |           |             |      | S            |   27.64 (29.98/25.30) |           25.01 |        1.11 |          |
| scl_xor2_p   |     183.2 |       602.5 |    4 | A (2 gates)  |   51.59 (51.84/51.34) |           59.01 |        0.87 |     18.6 |
|              |           |             |      | B            |   30.94 (33.18/28.71) |           29.50 |        1.05 |          |
| scl_xor2_r   |     200.0 |       598.6 |    4 | A (2 gates)  |   44.52 (45.29/43.76) |           50.37 |        0.88 |     14.5 |
|              |           |             |      | B            |   27.80 (30.15/25.46) |           25.19 |        1.10 |          |
| scl_and2_p   |     183.2 |       602.5 |    2 | A            |   31.45 (31.47/31.44) |           29.35 |        1.07 |      7.4 |
|              |           |             |      | B            |   31.20 (32.97/29.43) |           29.35 |        1.06 |          |
| scl_and2_r   |     200.0 |       598.7 |    2 | A            |   27.72 (27.88/27.56) |           25.01 |        1.11 |      7.2 |
|              |           |             |      | B            |   28.05 (30.04/26.06) |           25.01 |        1.12 |          |
| scl_dlatch_p |     183.2 |       602.5 |    4 | D            |   29.13 (29.57/28.69) |           28.98 |        1.01 |    112.8 |
|              |           |             |      | CK           |   30.43 (32.70/28.15) |           28.98 |        1.05 |          |
| scl_dlatch_r |     200.0 |       598.6 |    4 | D            |   25.68 (26.19/25.17) |           24.61 |        1.04 |     68.7 |
|              |           |             |      | CK           |   27.17 (29.51/24.84) |           24.61 |        1.10 |          |
| scl_dff_p    |     183.2 |       602.5 |    3 | D            |   29.25 (29.81/28.70) |           28.98 |        1.01 |    177.9 |
|              |           |             |      | CK (2 gates) |   62.54 (66.18/58.90) |           57.97 |        1.08 |          |
| scl_dff_r    |     200.0 |       598.6 |    3 | D            |   25.92 (26.63/25.20) |           24.61 |        1.05 |    124.3 |
|              |           |             |      | CK (2 gates) |   56.26 (60.34/52.17) |           49.22 |        1.14 |          |
| cml_latch_p  |     999.7 |       567.2 |    4 | D            |      7.10 (7.55/6.65) |         - (npn) |           - |    154.5 |
|              |           |             |      | CK           |      2.10 (2.55/1.66) |         - (npn) |           - |          |
| cml_latch_r  |     999.7 |       501.9 |    4 | D            |      7.29 (7.83/6.74) |         - (npn) |           - |    166.0 |
|              |           |             |      | CK           |      2.11 (2.61/1.60) |         - (npn) |           - |          |

### Delays below zero

Each is written with this measured reason beside it in its cell (a delay below zero without one is refused).

- cml_latch_p CK->Q: 8 of 50 cell_rise/cell_fall values below 0, down to -18.60 ps at 300 ps, 0 fF: the output crossed its 50 % while CK was 21.1 mV short of its zero (of +-284 mV: 46.3 % into its ramp); the latch's static clock threshold is -37.9 mV (43.3 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention).
- cml_latch_r CK->Q: 12 of 50 cell_rise/cell_fall values below 0, down to -31.16 ps at 300 ps, 0 fF: the output crossed its 50 % while CK was 31.3 mV short of its zero (of +-251 mV: 43.8 % into its ramp); the latch's static clock threshold is -40.6 mV (41.9 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention).

### Setup and hold: both criteria

Ranges over the constraint grid (clock x data transition); the middle point is index [1][1]. pass-fail: the output reaches 90 % of its new level by the end of the window; 10 %: clock-to-Q pushout ≤ 10 % (latch setup: D->Q pushout; latch hold: the data edge adds ≤ 10 % of the swing to the held output's disturbance). The library carries the 10 % column.

| cell         | check         | data | pass-fail (ps) |      10 % (ps) |   10 % − pass-fail (ps) | middle point p-f / 10 % |   bracket ≤ (ps) | transients |
| ------------ | ------------- | ---- | -------------: | -------------: | ----------------------: | ----------------------: | ---------------: | ---------: |
| scl_dlatch_p | setup_falling | rise |   68.2 .. 94.6 |  69.0 .. 107.5 |             0.4 .. 14.3 |             79.1 / 82.1 |             0.44 |        169 |
| scl_dlatch_p | setup_falling | fall |   68.2 .. 94.6 |  69.0 .. 107.5 |             0.4 .. 14.3 |             79.1 / 82.1 |             0.44 |        169 |
| scl_dlatch_p | hold_falling  | rise | -94.6 .. -68.6 |    2.2 .. 44.0 |           94.5 .. 112.7 |            -79.5 / 18.2 |             0.44 |        243 |
| scl_dlatch_p | hold_falling  | fall | -94.6 .. -68.6 |    2.2 .. 44.0 |           94.5 .. 112.7 |            -79.5 / 18.2 |             0.44 |        243 |
| scl_dlatch_r | setup_falling | rise |   55.3 .. 73.6 |   56.2 .. 84.5 |             0.4 .. 14.3 |             62.4 / 65.1 |             0.44 |        170 |
| scl_dlatch_r | setup_falling | fall |   55.3 .. 73.6 |   56.2 .. 84.5 |             0.4 .. 14.3 |             62.4 / 65.1 |             0.44 |        170 |
| scl_dlatch_r | hold_falling  | rise | -73.6 .. -55.3 |    4.4 .. 42.4 |           74.8 .. 101.6 |            -62.4 / 16.3 |             0.44 |        243 |
| scl_dlatch_r | hold_falling  | fall | -73.6 .. -55.3 |    4.4 .. 42.4 |           74.8 .. 101.6 |            -62.4 / 16.3 |             0.44 |        243 |
| scl_dff_p    | setup_rising  | rise |  74.5 .. 100.9 | 183.3 .. 239.2 |          108.7 .. 142.0 |            85.5 / 214.2 |             0.44 |        213 |
| scl_dff_p    | setup_rising  | fall |  74.5 .. 100.9 | 183.3 .. 239.2 |          108.7 .. 142.0 |            85.5 / 214.2 |             0.44 |        213 |
| scl_dff_p    | hold_rising   | rise | -75.1 .. -47.0 |   -32.4 .. 3.5 |            38.7 .. 50.5 |           -60.2 / -17.8 |             0.44 |        203 |
| scl_dff_p    | hold_rising   | fall | -75.1 .. -47.0 |   -32.4 .. 3.5 |            38.7 .. 50.5 |           -60.2 / -17.8 |             0.44 |        203 |
| scl_dff_r    | setup_rising  | rise |   53.1 .. 73.6 | 153.9 .. 184.9 |           94.0 .. 117.6 |            62.4 / 169.2 |             0.44 |        207 |
| scl_dff_r    | setup_rising  | fall |   53.1 .. 73.6 | 153.9 .. 184.9 |           94.0 .. 117.6 |            62.4 / 169.2 |             0.44 |        207 |
| scl_dff_r    | hold_rising   | rise | -53.8 .. -31.3 |  -15.1 .. 15.2 |            35.0 .. 46.8 |            -43.5 / -3.0 |             0.44 |        215 |
| scl_dff_r    | hold_rising   | fall | -53.8 .. -31.3 |  -15.1 .. 15.2 |            35.0 .. 46.8 |            -43.5 / -3.0 |             0.44 |        215 |
| cml_latch_p  | setup_falling | rise |    1.6 .. 18.3 |    5.3 .. 38.5 |             0.0 .. 36.9 |             10.2 / 10.2 |             0.44 |        149 |
| cml_latch_p  | setup_falling | fall |    1.6 .. 18.3 |    5.3 .. 38.5 |             0.0 .. 36.9 |             10.2 / 10.2 |             0.44 |        149 |
| cml_latch_p  | hold_falling  | rise |  -11.8 .. -0.4 |    1.4 .. 40.1 |             9.0 .. 49.2 |              -7.9 / 8.7 |             0.44 |        243 |
| cml_latch_p  | hold_falling  | fall |  -11.8 .. -0.4 |    1.4 .. 40.1 |             9.0 .. 49.2 |              -7.9 / 8.7 |             0.44 |        243 |
| cml_latch_r  | setup_falling | rise |   -7.1 .. 15.2 |   -1.6 .. 38.1 |             0.0 .. 45.2 |               8.3 / 8.3 |             0.44 |        155 |
| cml_latch_r  | setup_falling | fall |   -7.1 .. 15.2 |   -1.6 .. 38.1 |             0.0 .. 45.2 |               8.3 / 8.3 |             0.44 |        155 |
| cml_latch_r  | hold_falling  | rise |    -7.8 .. 8.7 |    2.5 .. 51.6 |             7.5 .. 51.4 |             -5.7 / 10.6 |             0.44 |        232 |
| cml_latch_r  | hold_falling  | fall |    -7.8 .. 8.7 |    2.5 .. 51.6 |             7.5 .. 51.4 |             -5.7 / 10.6 |             0.44 |        232 |

Bisection: requested resolution 0.50 ps, widest final bracket 0.44 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on scl_dlatch_p moved 8 values by at most 0.38 ps; halving the time step (fraction 0.5 -> 0.25 of the faster transition, and the step cap) on cml_latch_p moved 8 values by at most 0.00 ps. Stated absolute bound: ±2 ps.

### Clock-to-Q vs the book's latch extension (eq. 6.14)

- fit scl_mux2_p A->Z: eq7.2-wn-per-swing (unseen region-M worst 1.60 % over 45 points; stated bound 3.62 %)
- fit scl_mux2_p S->Z: eq7.2-wn (unseen region-M worst 2.21 % over 45 points; stated bound 2.76 %)
- fit scl_mux2_r A->Z: eq7.2-wn (unseen region-M worst 1.31 % over 45 points; stated bound 1.31 %)
- fit scl_mux2_r S->Z: eq7.2-wn-per-swing (unseen region-M worst 1.91 % over 45 points; stated bound 2.05 %)

Prediction: CK->Q by eq. (6.11), the scl_mux2 select (lower-level) arc S -> Z fit; D->Q by eq. (6.12), its data (upper-level) arc A -> Z fit (step input); each by the calculator (`ebcml predict`) at the target Iss the latch is biased for and the swing it measures at this corner, for the MUX equally designed: the W_n the project's §7.3 sizing gives the latch's nominal point at the nominal corner, kept at every corner as the library keeps its netlist (not the netlist's own W_n, sized with 11 fingers by an earlier sizer, off the one-finger sizing curve the fit's k W_n term was identified on), and CL' = CL + C_input (eq. 6.14), C_input = the latch's measured D capacitance (the hold pair has the sampling pair's W_n, L_n). Measured: mean of cell_rise and cell_fall at the smallest input transition. A flip-flop's rising_edge CK->Q is its slave latch opening, so it is compared with the same latch prediction.

| cell         | arc   | W_n (um) | C_input (fF) | CL (fF) | CL' (fF) | model (ps) | measured (ps) | error % |
| ------------ | ----- | -------: | -----------: | ------: | -------: | ---------: | ------------: | ------: |
| scl_dlatch_p | CK->Q |    22.85 |        29.13 |     0.0 |     29.1 |      171.4 |         149.8 |   +14.4 |
|              |       |          |              |    10.0 |     39.1 |      182.9 |         162.0 |   +12.9 |
|              |       |          |              |    30.0 |     59.1 |      205.9 |         186.0 |   +10.7 |
|              |       |          |              |    60.0 |     89.1 |      240.5 |         221.5 |    +8.5 |
|              |       |          |              |   120.0 |    149.1 |      309.5 |         291.8 |    +6.1 |
| scl_dlatch_p | D->Q  |    22.85 |        29.13 |     0.0 |     29.1 |       99.7 |         105.6 |    -5.6 |
|              |       |          |              |    10.0 |     39.1 |      111.2 |         117.2 |    -5.1 |
|              |       |          |              |    30.0 |     59.1 |      134.2 |         140.3 |    -4.3 |
|              |       |          |              |    60.0 |     89.1 |      168.8 |         174.8 |    -3.4 |
|              |       |          |              |   120.0 |    149.1 |      237.8 |         243.5 |    -2.3 |
| scl_dlatch_r | CK->Q |    18.83 |        25.68 |     0.0 |     25.7 |      134.1 |         121.6 |   +10.2 |
|              |       |          |              |    10.0 |     35.7 |      144.6 |         132.5 |    +9.2 |
|              |       |          |              |    30.0 |     55.7 |      165.5 |         154.0 |    +7.5 |
|              |       |          |              |    60.0 |     85.7 |      197.0 |         186.1 |    +5.8 |
|              |       |          |              |   120.0 |    145.7 |      259.8 |         249.8 |    +4.0 |
| scl_dlatch_r | D->Q  |    18.83 |        25.68 |     0.0 |     25.7 |       76.5 |          80.7 |    -5.1 |
|              |       |          |              |    10.0 |     35.7 |       87.0 |          91.2 |    -4.7 |
|              |       |          |              |    30.0 |     55.7 |      107.9 |         112.3 |    -3.9 |
|              |       |          |              |    60.0 |     85.7 |      139.4 |         143.9 |    -3.2 |
|              |       |          |              |   120.0 |    145.7 |      202.2 |         206.6 |    -2.1 |
| scl_dff_p    | CK->Q |    22.85 |        29.25 |     0.0 |     29.3 |      171.5 |         151.2 |   +13.4 |
|              |       |          |              |    10.0 |     39.3 |      183.1 |         163.4 |   +12.0 |
|              |       |          |              |    30.0 |     59.3 |      206.1 |         187.4 |   +10.0 |
|              |       |          |              |    60.0 |     89.3 |      240.6 |         222.6 |    +8.1 |
|              |       |          |              |   120.0 |    149.3 |      309.7 |         292.2 |    +6.0 |
| scl_dff_r    | CK->Q |    18.83 |        25.92 |     0.0 |     25.9 |      134.3 |         124.2 |    +8.2 |
|              |       |          |              |    10.0 |     35.9 |      144.8 |         135.1 |    +7.2 |
|              |       |          |              |    30.0 |     55.9 |      165.8 |         156.6 |    +5.9 |
|              |       |          |              |    60.0 |     85.9 |      197.2 |         188.2 |    +4.8 |
|              |       |          |              |   120.0 |    145.9 |      260.1 |         251.0 |    +3.6 |

| cell         | arc   | worst \|error\| % |
| ------------ | ----- | ----------------: |
| scl_dlatch_p | CK->Q |              14.4 |
| scl_dlatch_p | D->Q  |               5.6 |
| scl_dlatch_r | CK->Q |              10.2 |
| scl_dlatch_r | D->Q  |               5.1 |
| scl_dff_p    | CK->Q |              13.4 |
| scl_dff_r    | CK->Q |               8.2 |

Worst CK->Q |error| (libcheck's c2q_model_worst_pct): 14.4 %.

Worst D->Q |error|: 5.6 %.

