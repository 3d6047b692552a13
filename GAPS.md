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
| G5 | OpenSTA fmax of the divide-by-4 from the Liberty alone (no hand-off reading) against ngspice | ≤ 10 % | +71 to +83 % | `build/ebcml divider` (`reports/divider.md`) | 12 | - |
| G6 | `cml_latch_p` single-ended noise margin against the DC transfer with the kit's resistances and the PMOS load's measured curve (`_r`, and `_p` differential, are within 3.4 % / 2.4 %) | ≤ 10 % | 4.3 / 17.3 / −13.6 mV measured vs 2.3 / 14.9 / −16.1 mV predicted at 25 / −40 / 125 °C: −46 / −14 / +18 % (`dc_r_worst_pct=46.0`; was 20 / 29 / 7 mV, 355.9 %, with a linear load). The load curve now gives the threshold shift (swing within 0.2 mV; 25 °C: V_IL −51.2 / V_IH 75.2 mV model vs −51.6 / 74.5 measured, V_OH 77.6 vs 78.8); NM_H stays 2.0-2.5 mV low on a near-zero NM, so the relative error is large | `build/ebcml nm` | 13 | - |
| G9 | Liberty limits (`max_transition`, `max_capacitance`), power groups, `rise/fall_capacitance`, `min_pulse_width` | present | absent | `build/ebcml libcheck samples` | 11 | - |
| G10 | Interpolation error bound on every arc (off-grid ngspice points), median / worst | ≤ 2 % / ≤ 5 % | not measured | `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l` | 11 | - |
| G11 | OpenSTA `report_power` against ngspice average supply power (divider, counter) | ≤ 10 % | internal power 0 (no power groups); `counter4_en` +8.8 / +10.3 / +9.9 % at tt / ss_1p08V_125C / ff (`reports/design-counter4_en.md`) | `build/ebcml divider`; `build/ebcml design tests/cases/designs/counter4_en.v --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --lib-dir DIR` | 11 | - |
| G12 | Yosys maps latches onto an SCL latch, never `cml_latch_*` | 0 npn cells mapped | every latch mapped to `cml_latch_r` | `build/ebcml libcheck samples` | 11 | - |
| G13 | `lfsr8` fmax, OpenSTA from the Liberty alone against ngspice (its worst path fires only as an XOR hazard that returns D to its old value; other three designs within 10 %) | ≤ 10 % | −10.7 % tt, −9.0 % ss, −11.6 % ff (with the re-sized `scl_ls_r`; was −13.4 / −11.6 / −13.4 %) | `build/ebcml design tests/cases/designs/lfsr8.v --lib-dir DIR` | 12 | - |
| G14 | Kit reference: all 84 cells, 20 timing types, six corners | ≥ 74 cells, 20 types | 5–8 cells, typ only; `dllrq_1`, `sdfbbp_1` stop the run | `build/ebcml kitref --all` | 14 | - |
| G15 | Kit reference on extracted netlists (Magic), median per table | ≤ 10 % | not built | `build/ebcml kitref --all` | 14 | - |
| G16 | Constraint point cost at ≤ 0.5 ps resolution | ≤ 10 transients | ~22 | `build/ebcml kitref sg13g2_dfrbp_1` | 14 | - |
| G17 | Scale-out: `ebcml plan` / GNU parallel / `ebcml collect` gives a byte-identical library | byte-identical | not built | `build/ebcml plan …` → `parallel` → `build/ebcml collect DIR` | 14 | - |
| G19 | Liberty content errors (`ebcml libcheck`: limits, non-monotonic steps in input transition without re-measurement, constraint points off the smooth surface, negative delays) on samples / on the CI-sample libraries | 0 | 642 / 697 | `build/ebcml libcheck samples`; `build/ebcml check` | 11 | check:content_errors |
