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
| G4 | SCL latch clock-to-Q prediction (eq. 6.11 with 6.14 from the MUX select arc S->Z; D->Q by eq. 6.12 is within 5.6 % at every corner) against the Liberty CK->Q, worst over `scl_dlatch_p/r`, `scl_dff_p/r` | ≤ 10 % | 14.7 (tt), 19.1 (ss), 9.1 (ff), 15.0 (sf), 14.4 (fs) %; always an over-prediction, worst at CL = 0 | `build/ebcml liberty --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --corner sf_1p20V_25C --corner fs_1p20V_25C --cells scl_dlatch_r scl_dlatch_p scl_dff_r scl_dff_p -o /tmp/l` (`RESULT ... c2q_model_worst_pct=`) | 13 | - |
| G6 | `cml_latch_p` single-ended noise margin against the DC transfer with the kit's resistances and the PMOS load's measured curve (`_r`, and `_p` differential, are within 3.4 % / 2.4 %) | ≤ 10 % | 4.3 / 17.3 / −13.6 mV measured vs 2.3 / 14.9 / −16.1 mV predicted at 25 / −40 / 125 °C: −46 / −14 / +18 % (`dc_r_worst_pct=46.0`; was 20 / 29 / 7 mV, 355.9 %, with a linear load). The load curve now gives the threshold shift (swing within 0.2 mV; 25 °C: V_IL −51.2 / V_IH 75.2 mV model vs −51.6 / 74.5 measured, V_OH 77.6 vs 78.8); NM_H stays 2.0-2.5 mV low on a near-zero NM, so the relative error is large | `build/ebcml nm` | 13 | - |
| G10 | Interpolation error bound on every arc (every off-grid midpoint measured in ngspice against the NLDM bilinear reading), median / worst over the delay arcs | ≤ 2 % / ≤ 5 % | full cell set at tt (19 cells, 37 delay arcs): 3.70 / 6.97 % (worst `scl_and2_p` A->Z); samples (6 cells): 4.29 / 6.53 % tt, 4.25 / 7.23 % ss, 4.45 / 5.33 % ff; worst at small slews and loads (e.g. `scl_and2_r` rise_transition at 60 ps, 5 fF: 51.8 vs 48.6 ps); a finer grid there is not yet run | `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l` (`RESULT ... interp_median_pct= interp_worst_pct=`) | 11 | - |
| G14 | Kit reference: all 84 cells (74 with timing), 20 timing types, six corners; every table's median on plain netlists | ≥ 74 cells, 20 types, 6 corners; each table median ≤ 25 % | typ_1p20V: 73 of 74 cells (`sg13g2_slgcp_1` fails: CLK->GCLK edge outside the tran_arc window), 20 types, 1185 tables, median 2.4 %, 13 tables over 25 % (SCE hold_rising of `sdfbbp_1`/`sdfrbp*`/`sdfrbpq*` 25-45 %, `lgcp_1` GATE hold 31/52 %, `ebufn_2/4/8` enable cell_fall 34 %); the other five corners measured on 5 cells only (`inv_1 nor2_1 a21oi_1 buf_4 ebufn_2`, `--corner-subset`): medians 2.6-3.7 %, `ebufn_2` enable cell_fall 26-39 % at ss_1p08V/ss_1p35V/ff_1p32V; sequential cells at those corners not measured | `build/ebcml kitref --all --netlist both --corner tt_1p20V_25C tt_1p50V_25C ss_1p08V_125C ss_1p35V_125C ff_1p32V_m40C ff_1p65V_m40C` (`reports/kitref.md`) | 14 | - |
| G15 | Kit reference on extracted netlists (Magic), each table's median | ≤ 10 % (goal 3 %) | measured on 5 cells (`inv_1 nor2_1 a21oi_1 buf_4 ebufn_2`) at all six corners: medians 2.5-3.6 %, tables over 10 %: `ebufn_2` three_state enable/disable (worst 35.8 % enable cell_fall, ss_1p08V); the other 69 cells and all constraint tables on extracted netlists not measured | `build/ebcml kitref --all --netlist both --corner tt_1p20V_25C tt_1p50V_25C ss_1p08V_125C ss_1p35V_125C ff_1p32V_m40C ff_1p65V_m40C` (`reports/kitref.md`) | 14 | - |
| G16 | Constraint point cost at ≤ 0.5 ps resolution | ≤ 10 transients | 11.75 per point over typ_1p20V's 2228 points (Illinois + bisection in one session) | `build/ebcml kitref --all` (`corner ... transients per point`) | 14 | - |
| G23 | Liberty content errors on the full cell set (`ebcml libcheck`), the samples and the CI sample at 0 | 0 | 54 at tt, all `load_monotonic` on `scl_buf_sf_p` (30) / `scl_buf_sf_r` (24): the source follower's transition falls as the load grows at small loads (e.g. fall_transition 109.8 -> 109.0 ps from 0 to 10 fF at 5 ps); not yet re-measured or explained | `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | 11 | - |
