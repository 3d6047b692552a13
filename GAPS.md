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
| G3 | `cml_latch_p` at ss_1p08V_125C: left out ("timestep too small" at the opening-edge ramp) | characterised | LEFT OUT | `build/ebcml liberty --corner ss_1p08V_125C --keep-going -o /tmp/l` | 13 | - |
| G4 | SCL latch clock-to-Q prediction (eq. 6.14 from the MUX A->Z arc) against the Liberty CK->Q | ≤ 10 % | 30.2–36.4 % | `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l` (`reports/liberty.md`) | 13 | - |
| G5 | OpenSTA fmax of the divide-by-4 from the Liberty alone (no hand-off reading) against ngspice | ≤ 10 % | +76.6 to +83.4 % | `build/ebcml divider` (`reports/divider.md`) | 12 | - |
| G6 | `cml_latch_p` single-ended noise margin against the DC transfer with the kit's resistances (`_r`, and `_p` differential, are within 3.4 % / 8.3 %) | ≤ 10 % | 4.3 / 17.3 / −13.6 mV measured vs ≈ 20 / 29 / 7 mV predicted at 25 / −40 / 125 °C (`dc_r_worst_pct=355.9`) | `build/ebcml nm` | 13 | - |
| G7 | Delay-target Iss (eq. 7.7) checked in ngspice: `scl_dlatch_r`, `scl_dff_r`, `scl_buf_sf_p` | ≤ 5 % | +5.52 %, +5.68 %, −5.03 % | `build/ebcml fit scl_dlatch_r scl_dff_r scl_buf_sf_p` | 4 | - |
| G8 | Liberty content: negative CK->Q / D->Q on `cml_latch_r` without a measured reason | 0 | 6 (tt), 7 (ss), 5 (ff) + 1 D->Q at ff | `build/ebcml libcheck samples` | 11 | - |
| G9 | Liberty limits (`max_transition`, `max_capacitance`), power groups, `rise/fall_capacitance`, `min_pulse_width` | present | absent | `build/ebcml libcheck samples` | 11 | - |
| G10 | Interpolation error bound on every arc (off-grid ngspice points), median / worst | ≤ 2 % / ≤ 5 % | not measured | `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l` | 11 | - |
| G11 | OpenSTA `report_power` against ngspice average supply power (divider, counter) | ≤ 10 % | internal power 0 (no power groups) | `build/ebcml divider` | 11 | - |
| G12 | Yosys maps latches onto an SCL latch, never `cml_latch_*` | 0 npn cells mapped | every latch mapped to `cml_latch_r` | `build/ebcml libcheck samples` | 11 | - |
| G13 | Synthesized designs (counter, LFSR, adder, divider RTL): function, worst path and fmax against ngspice | function; ≤ 10 % | not built | `build/ebcml design tests/cases/designs/counter4.v` | 12 | - |
| G14 | Kit reference: all 84 cells, 20 timing types, six corners | ≥ 74 cells, 20 types | 5–8 cells, typ only; `dllrq_1`, `sdfbbp_1` stop the run | `build/ebcml kitref --all` | 14 | - |
| G15 | Kit reference on extracted netlists (Magic), median per table | ≤ 10 % | not built | `build/ebcml kitref --all` | 14 | - |
| G16 | Constraint point cost at ≤ 0.5 ps resolution | ≤ 10 transients | ~22 | `build/ebcml kitref sg13g2_dfrbp_1` | 14 | - |
| G17 | Scale-out: `ebcml plan` / GNU parallel / `ebcml collect` gives a byte-identical library | byte-identical | not built | `build/ebcml plan …` → `parallel` → `build/ebcml collect DIR` | 14 | - |
| G18 | `scl_and2_p` region limits I_LOW / I_HIGH (eqs. 7.21, 7.16) found by the sizer's search | converged | search does not converge (failed* in the report) | `build/ebcml static-levels` | 3 | - |
| G19 | Liberty content errors (`ebcml libcheck`: limits, non-monotonic steps in input transition without re-measurement, constraint points off the smooth surface, negative delays) on samples / on the CI-sample libraries | 0 | 642 / 693 | `build/ebcml libcheck samples`; `build/ebcml check` | 11 | check:content_errors |
