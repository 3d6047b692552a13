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
| G1 | `cml_latch_r` / `cml_latch_p` delay fit (book (4.22)+(4.25)) at ss_1p08V_125C: no number ("timestep too small" on `_r`, negative coarse CK->Q on `_p`) | ≤ 5 % unseen worst | not measured (tt: 3.14 % / 1.89 %) | `build/ebcml fit cml_latch_r cml_latch_p --corner ss_1p08V_125C` | 13 | - |
| G4 | SCL latch clock-to-Q prediction (eq. 6.11 with 6.14 from the MUX select arc S->Z; D->Q by eq. 6.12 is within 5.6 % at every corner) against the Liberty CK->Q, worst over `scl_dlatch_p/r`, `scl_dff_p/r` | ≤ 10 % | 14.7 (tt), 19.1 (ss), 9.1 (ff), 15.0 (sf), 14.4 (fs) %; always an over-prediction, worst at CL = 0 | `build/ebcml liberty --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --corner sf_1p20V_25C --corner fs_1p20V_25C --cells scl_dlatch_r scl_dlatch_p scl_dff_r scl_dff_p -o /tmp/l` (`RESULT ... c2q_model_worst_pct=`) | 13 | - |
| G5 | OpenSTA fmax of the divide-by-4 from the Liberty alone (no hand-off reading) against ngspice | ≤ 10 % | +71 to +83 % | `build/ebcml divider` (`reports/divider.md`) | 12 | - |
| G6 | `cml_latch_p` single-ended noise margin against the DC transfer with the kit's resistances (`_r`, and `_p` differential, are within 3.4 % / 8.3 %) | ≤ 10 % | 4.3 / 17.3 / −13.6 mV measured vs ≈ 20 / 29 / 7 mV predicted at 25 / −40 / 125 °C (`dc_r_worst_pct=355.9`) | `build/ebcml nm` | 13 | - |
| G7 | Delay-target Iss (eq. 7.7) checked in ngspice: `scl_dlatch_r`, `scl_dff_r`, `scl_buf_sf_p` | ≤ 5 % | +5.68 %, +5.84 %, −8.27 % | `build/ebcml fit scl_dlatch_r scl_dff_r scl_buf_sf_p` | 4 | - |
| G9 | Liberty limits (`max_transition`, `max_capacitance`), power groups, `rise/fall_capacitance`, `min_pulse_width` | present | absent | `build/ebcml libcheck samples` | 11 | - |
| G10 | Interpolation error bound on every arc (off-grid ngspice points), median / worst | ≤ 2 % / ≤ 5 % | not measured | `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l` | 11 | - |
| G11 | OpenSTA `report_power` against ngspice average supply power (divider, counter) | ≤ 10 % | internal power 0 (no power groups) | `build/ebcml divider` | 11 | - |
| G12 | Yosys maps latches onto an SCL latch, never `cml_latch_*` | 0 npn cells mapped | every latch mapped to `cml_latch_r` | `build/ebcml libcheck samples` | 11 | - |
| G13 | `lfsr8` fmax, OpenSTA from the Liberty alone against ngspice (its worst path fires only as an XOR hazard that returns D to its old value; other three designs within 10 %) | ≤ 10 % | −13.4 % tt, −11.6 % ss, −13.4 % ff | `build/ebcml design tests/cases/designs/lfsr8.v --lib-dir DIR` | 12 | - |
| G14 | Kit reference: all 84 cells (74 with timing), 20 timing types, six corners; every table's median on plain netlists | ≥ 74 cells, 20 types, 6 corners; each table median ≤ 25 % | typ_1p20V: 73 of 74 cells (`sg13g2_slgcp_1` fails: CLK->GCLK edge outside the tran_arc window), 20 types, 1185 tables, median 2.4 %, 13 tables over 25 % (SCE hold_rising of `sdfbbp_1`/`sdfrbp*`/`sdfrbpq*` 25-45 %, `lgcp_1` GATE hold 31/52 %, `ebufn_2/4/8` enable cell_fall 34 %); the other five corners measured on 5 cells only (`inv_1 nor2_1 a21oi_1 buf_4 ebufn_2`, `--corner-subset`): medians 2.6-3.7 %, `ebufn_2` enable cell_fall 26-39 % at ss_1p08V/ss_1p35V/ff_1p32V; sequential cells at those corners not measured | `build/ebcml kitref --all --netlist both --corner tt_1p20V_25C tt_1p50V_25C ss_1p08V_125C ss_1p35V_125C ff_1p32V_m40C ff_1p65V_m40C` (`reports/kitref.md`) | 14 | - |
| G15 | Kit reference on extracted netlists (Magic), each table's median | ≤ 10 % (goal 3 %) | measured on 5 cells (`inv_1 nor2_1 a21oi_1 buf_4 ebufn_2`) at all six corners: medians 2.5-3.6 %, tables over 10 %: `ebufn_2` three_state enable/disable (worst 35.8 % enable cell_fall, ss_1p08V); the other 69 cells and all constraint tables on extracted netlists not measured | `build/ebcml kitref --all --netlist both --corner tt_1p20V_25C tt_1p50V_25C ss_1p08V_125C ss_1p35V_125C ff_1p32V_m40C ff_1p65V_m40C` (`reports/kitref.md`) | 14 | - |
| G16 | Constraint point cost at ≤ 0.5 ps resolution | ≤ 10 transients | 11.75 per point over typ_1p20V's 2228 points (Illinois + bisection in one session) | `build/ebcml kitref --all` (`corner ... transients per point`) | 14 | - |
| G18 | `scl_and2_p` region limits I_LOW / I_HIGH (eqs. 7.21, 7.16) found by the sizer's search | converged | search does not converge (failed* in the report) | `build/ebcml static-levels` | 3 | - |
| G19 | Liberty content errors (`ebcml libcheck`: limits, non-monotonic steps in input transition without re-measurement, constraint points off the smooth surface, negative delays) on samples / on the CI-sample libraries | 0 | 642 / 697 | `build/ebcml libcheck samples`; `build/ebcml check` | 11 | check:content_errors |
| G20 | `scl_buf_sf_p` delay fit (eq. 7.42 two-pole) on the CL grid up to the Liberty loads' 120 fF (it met 5 % on the old 0–40 fF grid: 3.00 %) | ≤ 5 % unseen-M worst | 6.29 % (H 9.98 %, between swings 7.21 %) | `build/ebcml fit scl_buf_sf_p` | 13 | - |
| G21 | `ebcml predict` answered within its stated bound at held-out off-grid points (Vswing 0.55/0.65 V, CL 35/80 fF): `scl_buf_r` | within the bound | 2.435 % against the stated 2.433 % (Iss 400.7 µA, 0.55 V, 80 fF); `scl_mux2_r/p` A->Z and S->Z, `scl_xor2_p` within | `build/ebcml playback scl_buf_r --vswing 0.55 0.65 --cl 35e-15 80e-15` (`within_bound=`) | 13 | - |
