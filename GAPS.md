# Unmet figures

The one list of figures the project has not yet met. `.ci/run` prints it at its end;
`scripts/release.sh` refuses to tag while it holds a row. A check that is skipped anywhere names its
row here (`GAPS.md#Gn`); nothing else may be skipped. A row leaves the list only when the command in
its row prints a value inside the bound.

`key` ties a row to a bounded `RESULT` field of `ebcml check` (`check:<field>`): when such a field
is outside its bound and its row is here, `ebcml check` names the row instead of failing; a bounded
field outside its bound without a row fails CI. `-` means the figure is not part of the CI sample.

| id | figure | bound | measured | command | issue | key |
|---|---|---|---|---|---|---|
| G4 | SCL latch clock-to-Q prediction (eq. 6.11 with 6.14 from the MUX select arc S->Z, the MUX fitted with the latch's own devices (its netlist's fingers) and read at its W_n, CL' = CL + C_D + the hold pair's C_gd; D->Q by eq. 6.12: 3.1 / 15.8 / 2.4 / 4.4 / 3.2 %) against the Liberty CK->Q, worst over `scl_dlatch_p/r`, `scl_dff_p/r` | ≤ 10 % | 14.1 (tt), 36.8 (ss), 10.7 (ff), 9.3 (sf), 17.2 (fs) % (was 16.0 / 20.4 / 10.2 / 16.0 / 16.0 with the one-finger MUX and C_D alone, two errors of opposite sign). `_r` within 2.6 % except ff (10.7: its fingered fit misses its 5 % bound, 5.2 %); `_p` 3.2-36.8 %. Cause, measured: the fits are identified on region M, where devices below one finger width (2 um) have one finger; a fingered MUX's capacitance per width is then not one k W_n over the grid, and the PMOS-load latches sit in region H (fingered fits 5-10 % on M, stated bounds up to 40 %). The extension itself holds: with the MUX of the latch's devices measured at CL = 0 instead of fitted (report's "extension alone"), CK->Q within 4.0 / 3.9 / 3.6 / 3.9 / 4.3 %, D->Q within 7.4 % |  `build/ebcml liberty --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --corner sf_1p20V_25C --corner fs_1p20V_25C --cells scl_dlatch_r scl_dlatch_p scl_dff_r scl_dff_p -o /tmp/l` (`RESULT ... c2q_model_worst_pct=`) | 13 | - |
| G10 | Interpolation error bound on every arc (every off-grid midpoint measured in ngspice against the NLDM bilinear reading), median / worst over the delay arcs | ≤ 2 % / ≤ 5 % | full cell set at tt (19 cells, 37 delay arcs): 3.70 / 6.97 % (worst `scl_and2_p` A->Z); samples (6 cells): 4.29 / 6.53 % tt, 4.25 / 7.23 % ss, 4.45 / 5.33 % ff; worst at small slews and loads (e.g. `scl_and2_r` rise_transition at 60 ps, 5 fF: 51.8 vs 48.6 ps); a finer grid there is not yet run | `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l` (`RESULT ... interp_median_pct= interp_worst_pct=`) | 11 | - |
| G14 | Kit reference: all 84 cells (74 with timing), 20 timing types, six corners; every table's median on plain netlists | ≥ 74 cells, 20 types, 6 corners; each table median ≤ 25 % | typ_1p20V: 74 of 74 timed cells (library run: 73, 1185 tables, median 2.4 %; `sg13g2_slgcp_1`, which failed there, now measured alone: 14 tables, worst median 24.2 %: its CLK->GCLK took tran_arc from a DC point where the latch holds), 20 types. Of that run's 13 tables over 25 %, the ten SCE hold_rising of `sdfbbp_1`/`sdfrbp*`/`sdfrbpq*` (25-45 %) follow the kit's state now (D=0 SCD=1): 1.9-9.4 % on all five re-run cells. Over 25 % remain `lgcp_1` GATE hold 52.6 / 30.8 % (the kit's values sit where the latch node int_GATE dips 4-5 % of VDD while GCLK's delay is unchanged: a criterion on an internal node, not inferable from the output; ours is pushout/pass-fail on GCLK) and `ebufn_2/4/8` enable cell_fall 34 % (kit = its A->Z fall + 2.87 ps/fF, unexplained); the library table counts are those of the earlier run (not re-run). The other five corners measured on 5 cells only (`inv_1 nor2_1 a21oi_1 buf_4 ebufn_2`, `--corner-subset`): medians 2.6-3.7 %, `ebufn_2` enable cell_fall 26-39 % at ss_1p08V/ss_1p35V/ff_1p32V; sequential cells at those corners not measured (about 5 x 18435 s of CPU plain) | `build/ebcml kitref --all --netlist both --corner tt_1p20V_25C tt_1p50V_25C ss_1p08V_125C ss_1p35V_125C ff_1p32V_m40C ff_1p65V_m40C` (`reports/kitref.md`) | 14 | - |
| G15 | Kit reference on extracted netlists (Magic), each table's median | ≤ 10 % (goal 3 %) | measured on 5 cells (`inv_1 nor2_1 a21oi_1 buf_4 ebufn_2`) at all six corners: medians 2.5-3.6 %, tables over 10 %: `ebufn_2` three_state enable/disable (worst 35.8 % enable cell_fall, ss_1p08V); the other 69 cells and all constraint tables on extracted netlists not measured | `build/ebcml kitref --all --netlist both --corner tt_1p20V_25C tt_1p50V_25C ss_1p08V_125C ss_1p35V_125C ff_1p32V_m40C ff_1p65V_m40C` (`reports/kitref.md`) | 14 | - |
| G16 | Constraint point cost at ≤ 0.5 ps resolution | ≤ 10 transients | 10.54 per point on five sequential cells at typ (`dfrbp_1 dllrq_1 sdfbbp_1 dlhq_1 lgcp_1`, 656 points; 12.27 there with the previous search; the values within 0.51 ps pushout / 0.57 ps pass-fail, median 0.12 ps); 9.93-10.46 on `slgcp_1 sdfrbp_1/2 sdfrbpq_1/2`; the library not re-run (11.75 over its 2228 points with the previous search, 4 % under the same five cells) | `build/ebcml kitref --all` (`corner ... transients per point`) | 14 | - |
| G23 | Liberty content errors on the full cell set (`ebcml libcheck`), the samples and the CI sample at 0 | 0 | 54 at tt, all `load_monotonic` on `scl_buf_sf_p` (30) / `scl_buf_sf_r` (24): the source follower's transition falls as the load grows at small loads (e.g. fall_transition 109.8 -> 109.0 ps from 0 to 10 fF at 5 ps); not yet re-measured or explained | `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | 11 | - |
