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
| G15 | Kit reference on extracted netlists (Magic), each table's median | ≤ 10 % (goal 3 %) | measured on 5 cells (`inv_1 nor2_1 a21oi_1 buf_4 ebufn_2`) at all six corners: medians 2.5-3.6 %, tables over 10 %: `ebufn_2` three_state enable/disable (worst 35.8 % enable cell_fall, ss_1p08V); the other 69 cells and all constraint tables on extracted netlists not measured, except `dfrbp_1` at tt (constraint medians 9.6-45.3 %, G27) | `build/ebcml kitref --all --netlist both --corner tt_1p20V_25C tt_1p50V_25C ss_1p08V_125C ss_1p35V_125C ff_1p32V_m40C ff_1p65V_m40C` (`reports/kitref.md`) | 14 | - |
| G16 | Constraint point cost at ≤ 0.5 ps resolution | ≤ 10 transients | 10.54 per point on five sequential cells at typ (`dfrbp_1 dllrq_1 sdfbbp_1 dlhq_1 lgcp_1`, 656 points; 12.27 there with the previous search; the values within 0.51 ps pushout / 0.57 ps pass-fail, median 0.12 ps); 9.93-10.46 on `slgcp_1 sdfrbp_1/2 sdfrbpq_1/2`; the library not re-run (11.75 over its 2228 points with the previous search, 4 % under the same five cells) | `build/ebcml kitref --all` (`corner ... transients per point`) | 14 | - |
| G23 | Liberty content errors on the full cell set (`ebcml libcheck`), the samples and the CI sample at 0 | 0 | 54 at tt, all `load_monotonic` on `scl_buf_sf_p` (30) / `scl_buf_sf_r` (24): the source follower's transition falls as the load grows at small loads (e.g. fall_transition 109.8 -> 109.0 ps from 0 to 10 fF at 5 ps); not yet re-measured or explained | `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | 11 | - |
| G24 | The book's eq. 7.2 with one a, b, c per cell, the form MISSION.md names for use case 1: worst error on unseen region-M grid points. A finding about the form, not a defect of the fit. Reason, measured: its term a Iss/Vsw² is the pair's capacitance through W_n (eq. 7.23b), which follows Iss/Vsw² only in strong inversion, and the cells are sized in moderate inversion (gm/Id 13.3/V at the SCL point, cells.yaml). Replace only that term by k W_n, with the width the sizer gives each point, and the same points meet 5 % on every cell: the `-wn` forms, which are the calculators, at 0.66-4.36 %. The follower buffers have no follower term in eq. 7.2 (eq. 7.42 is theirs) | ≤ 5 % | 7.8-293.2 % on all 16 SCL cells at tt (`reports/fit/summary.md`, column `eq7.2 unseen M worst %`). Re-measured with the committed code (659d4b5, a fresh cache, `-j 2`), worst / median over 45 unseen points: `scl_buf_r` 24.03 / 4.86 %, `scl_mux2_r` 26.23 / 4.82 %, `scl_buf_p` 7.82 / 1.12 %, `scl_buf_sf_p` 293.19 / 88.38 %, the same as reports/fit. The calculators on the same points: 2.41 / 1.20 / 1.97 / 4.36 %. One a, b, c per swing (`eq7.2-per-swing`) meets 5 % on the PMOS-load cells (3.44-4.57 %) but not on the rppd loads (8.74-10.39 %) or the followers (197-293 %) | `build/ebcml -j 2 fit scl_buf_r scl_mux2_r scl_buf_p scl_buf_sf_p --corner tt_1p20V_25C` (`reports/fit/CELL.md`: row `eq7.2`, column `unseen M`) | 19 | - |
| G26 | CI (`.ci/run`: setup and build, the unit tests, then `ebcml check` from an empty cache) ends within 60 minutes on CI's 2 cores | ≤ 60 min | over it, and further since issue 21: on this 8-core machine a clean clone's `.ci/run` took 2696 s (1437 s before), `ebcml check` 2153 s (1138 s), of which the two libraries 792 + 680 s (our cells' setup/hold now step at most 5 ps, `defaults::kConstraintMaxStep_ps`, where the 20 ps step was 1.0-1.7 ps off) and the independent check on both 212 s (594 probes per library, 10-16 CPU-min each, measured on the samples and the CI libraries); the 2-core projection below is from before and was not re-measured (`bench/ci_budget.sh` takes about an hour). Before issue 21: projected about 70 min on 2 cores: `ebcml check` 6310 s of CPU and 1313 ngspice sessions (measured at `-j 4` on this 8-core machine, wall 1983 s, serial part about 541 s), projected 57.1 min on 2 cores (52.6 min if perfectly packed); the build 909 s of CPU (7.6 min on 2 cores) and ctest 629 s (5.2 min) come on top. The two libraries take 72 % of the check's wall time (tt 749 s, ss 693 s at `-j 4`); one thread per ngspice run changed the check's CPU by -1.7 % (6416 -> 6310 s: all but five decks already set it) | `bench/ci_budget.sh build/ebcml -j 4` (`RESULT bench=ci_budget ... projected_2core_min=`); `/usr/bin/time ctest --test-dir build -j8`; `ebcml check` bounds its own wall time by the same 60 min (`elapsed_s`, `defaults::kCheckBudget_s`), which this row names while CI is over it | 19 | check:elapsed_s |
| G27 | Kit reference on extracted netlists (Magic) inside CI: `ebcml check` compares its sample's kit tables with the kit's Liberty on extracted netlists as well | each table's median ≤ 10 % in `ebcml check` | not built: `ebcml check` runs the kit reference on plain netlists only (`src/study/check.cpp`: `KitrefOptions` netlist `plain`). Measured outside CI on the check's five kit cells at tt, extracted (committed code 659d4b5, `-j 2`, a fresh cache; 1254 s wall, 1165 s CPU for the ngspice pool, Magic's extraction apart): `extracted_median_pct=45.3` over 77 tables. Delay and transition tables are within 10 % except `mux2_1` S->X (cell_fall 16.7 %, cell_rise 14.4 %; 12.4 / 11.1 % when A0 & !A1). The constraint tables of `dfrbp_1` miss: setup_rising 45.3 / 29.9 % (rise / fall; ours 41.0 ps vs the kit's 1.6 ps at the worst point), recovery 33.3 %, removal 26.0 %, hold_rising 13.8 / 9.6 %. On plain netlists the same run gives a worst median of 11.1 % (`dfrbp_1` hold_rising fall), with no cell failed, inside the check's 25 % | `build/ebcml -j 2 kitref sg13g2_inv_1 sg13g2_nand2_1 sg13g2_xor2_1 sg13g2_mux2_1 sg13g2_dfrbp_1 --netlist extracted --corner tt_1p20V_25C` (`RESULT ... extracted_median_pct=`) | 19 | - |
| G28 | Cells sized for their assigned noise margin (MISSION.md: "sized for an assigned logic swing, gain and noise margin"; cells.yaml `nm_v`: 130 mV for SCL, 176 mV for the npn13G2 CML latch), measured by DC sweep at the slope -1 points; the npn13G2 latches' gain against their assigned `av` | NM ≥ `nm_v` (SCL 130 mV, CML 176 mV); CML A_V ≥ 4.8 | Swing and gain are met: V_SWING within 0.5 %, SCL A_V within 1.2 %. NM at tt_1p20V_25C: the 12 mission SCL cells 98.7-103.7 mV, 20-24 % below 130 mV (90.3-102.8 mV for the buffers over -40..125 C); `cml_latch_p/r` 119.7 / 120.9 mV, 31-32 % below 176 mV, with A_V 2.91 / 3.00 against 4.8. The latches' gain is lowered by the npn13G2's emitter resistance (`reports/static-levels.md`, "Gain of the npn13G2 latch"). The SCL NM is also 21-24 % below eq. 2.47 at the measured swing and gain; cause not measured | `build/ebcml static-levels` (`reports/static-levels.md`, column `NM meas`); `build/ebcml nm` | 19 | - |
| G29 | Constraint tables (setup, hold, min_pulse_width) read between grid points: OpenSTA's bilinear reading against ngspice at the midpoints. MISSION.md's worst over unseen points, with use case 2's absolute bound near zero | ≤ 5 %, or ≤ 2 ps near zero | From `reports/liberty.md` (6 sample cells; its CK->Q model section predates the merged code): worst 22.00 ps at tt (`scl_dlatch_r` CK min_pulse_width at 120 / 0 ps: 222.1 vs 200.1 ps, 11 %; `scl_dlatch_r` hold 94.3 vs 75.2 ps, 25 %; `scl_dff_r` setup 196.8 vs 180.6 ps, 9 %), 30.55 ps at ss, 21.12 ps at ff. The delay arcs' share of this figure is G10 | `build/ebcml liberty --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --cells scl_buf_r scl_inv_r scl_and2_r scl_dlatch_r scl_dff_r cml_latch_r -o /tmp/l` (`reports/liberty.md`: "Error bound per arc") | 19 | - |
| G30 | Dynamic power of the designs (issue 21 item 5): the ngspice check run's supply power less the static power of the states it visits (each held 2 ns, as the Liberty's leakage_power is measured), against OpenSTA's report_power internal + switching with the check run's own pin activities, at the same clock, tt | ≤ 10 % both sides, of ngspice's magnitude | div4 +118.1 % (ngspice -13.13 uW, OpenSTA +2.38 uW), counter4_en +64.2 % (-21.18 / -7.59), lfsr8 +97.4 % (-32.11 / -0.84), adder4_reg +59.7 % (-34.33 / -13.83); over tt/ss/ff (reports/design-*.md) +58.4 to +144.3 % (div4 +118.1 / +94.8 / +144.3 %, counter4_en +64.2 / +73.5 / +63.9 %, lfsr8 +97.4 / +83.0 / +114.7 %, adder4_reg +59.7 / +74.2 / +58.4 %); the static part agrees within 0.1 %, and a x2 on internal_power moves div4 to -514 % (`cli_design_dynamic_power_x2`). Cause, measured on one scl_dff_r at tt, 415.8 ps clock, 20 fF per side: a clock edge that leaves Q unchanged draws -0.67 fJ (the Liberty has no internal_power on CK), and with Q toggling every cycle the flop's dynamic power is -4.05 uW against +4.7 uW from its CK->Q internal_power + switching: the library's edge energies do not add up at the designs' clock rates | `build/ebcml design tests/cases/designs/div4.v --corner tt_1p20V_25C` (also `counter4_en.v`, `adder4_reg.v`, `lfsr8.v --cycles 32`; `RESULT ... dynamic_power_err_pct=`) | 21 | check:design_dynamic_power_err_pct |
