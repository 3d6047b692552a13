# Checklist of the mission

Every cell, use-case row, CI row and planted fault of `../shared/MISSION.md` (the user's own words),
each with its status and the command that shows it:

- `met`: the command prints a value inside the bound, and the code does what the row says;
- `not met`: built, but a value is outside its bound or has not been measured;
- `not built`: the project does not do it yet.

Every row that is not `met` points to its rows in `GAPS.md` (the `gaps` column, `G4, G23`). A `met`
row points to no row that is still there. `tests/unit/test_checklist.cpp` reads both files
(`src/report/checklist.h`, `src/report/gaps.h`) and fails when they disagree. Cell rows cover each
of the seven mission cells in both load variants, as `cells/cells.yaml` has them. Every status is
read from the code, the reports and the RESULT bounds of the command named.

| id | area | item | status | command | gaps |
|---|---|---|---|---|---|
| C1 | cell | `scl_buf_p`: SCL buffer, PMOS load (`cells/scl_buf_p.sp`), sized for the assigned swing, gain and noise margin, characterised as Liberty with no content error | not met | `build/ebcml static-levels`; `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | G28 |
| C2 | cell | `scl_buf_r`: SCL buffer, rppd load (`cells/scl_buf_r.sp`), sized for the assigned swing, gain and noise margin, characterised as Liberty with no content error | not met | `build/ebcml static-levels`; `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | G28 |
| C3 | cell | `scl_buf_sf_p`: SCL buffer with source-follower output, PMOS load (`cells/scl_buf_sf_p.sp`), sized for the assigned swing, gain and noise margin, characterised as Liberty with no content error | not met | `build/ebcml static-levels`; `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | G28, G23 |
| C4 | cell | `scl_buf_sf_r`: SCL buffer with source-follower output, rppd load (`cells/scl_buf_sf_r.sp`), sized for the assigned swing, gain and noise margin, characterised as Liberty with no content error | not met | `build/ebcml static-levels`; `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | G28, G23 |
| C5 | cell | `scl_mux2_p`: SCL MUX2, PMOS load (`cells/scl_mux2_p.sp`), sized for the assigned swing, gain and noise margin, characterised as Liberty with no content error | not met | `build/ebcml static-levels`; `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | G28 |
| C6 | cell | `scl_mux2_r`: SCL MUX2, rppd load (`cells/scl_mux2_r.sp`), sized for the assigned swing, gain and noise margin, characterised as Liberty with no content error | not met | `build/ebcml static-levels`; `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | G28 |
| C7 | cell | `scl_xor2_p`: SCL XOR2, PMOS load (`cells/scl_xor2_p.sp`), sized for the assigned swing, gain and noise margin, characterised as Liberty with no content error | not met | `build/ebcml static-levels`; `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | G28 |
| C8 | cell | `scl_xor2_r`: SCL XOR2, rppd load (`cells/scl_xor2_r.sp`), sized for the assigned swing, gain and noise margin, characterised as Liberty with no content error | not met | `build/ebcml static-levels`; `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | G28 |
| C9 | cell | `scl_dlatch_p`: SCL D latch, PMOS load (`cells/scl_dlatch_p.sp`), sized for the assigned swing, gain and noise margin, characterised as Liberty with no content error | not met | `build/ebcml static-levels`; `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | G28 |
| C10 | cell | `scl_dlatch_r`: SCL D latch, rppd load (`cells/scl_dlatch_r.sp`), sized for the assigned swing, gain and noise margin, characterised as Liberty with no content error | not met | `build/ebcml static-levels`; `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | G28 |
| C11 | cell | `scl_dff_p`: SCL master-slave flip-flop, PMOS load (`cells/scl_dff_p.sp`), sized for the assigned swing, gain and noise margin, characterised as Liberty with no content error | not met | `build/ebcml static-levels`; `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | G28 |
| C12 | cell | `scl_dff_r`: SCL master-slave flip-flop, rppd load (`cells/scl_dff_r.sp`), sized for the assigned swing, gain and noise margin, characterised as Liberty with no content error | not met | `build/ebcml static-levels`; `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | G28 |
| C13 | cell | `cml_latch_p`: npn13G2 CML latch, PMOS load (`cells/cml_latch_p.sp`), sized for the assigned swing, gain and noise margin, characterised as Liberty with no content error | not met | `build/ebcml static-levels`; `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | G28 |
| C14 | cell | `cml_latch_r`: npn13G2 CML latch, rppd load (`cells/cml_latch_r.sp`), sized for the assigned swing, gain and noise margin, characterised as Liberty with no content error | not met | `build/ebcml static-levels`; `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` | G28 |
| C15 | use case 1 | One ngspice session per sweep: a generated `.control` script loops over Iss, Vswing and CL with `alterparam`, loading the models once (`decks/sweep.control`) | met | `build/ebcml fit scl_buf_r` | - |
| C16 | use case 1 | a, b and c of tau = 0.35 Vswing (a/Vswing² + b Vswing/Iss² + (c + CL)/Iss) fitted per cell from alternate region-M points | met | `build/ebcml fit scl_buf_r` (`reports/fit/scl_buf_r.md`, row `eq7.2`) | - |
| C17 | use case 1 | tau_min (7.3), the PDP-optimal Iss (7.5) and the Iss inverted for a delay target (7.7), derived from the fit, each checked in ngspice | met | `build/ebcml fit scl_buf_r` (`RESULT ... target_err_pct=`) | - |
| C18 | use case 1 | Acceptance, the book's form: eq. 7.2 with a, b, c, worst error on unseen region-M grid points ≤ 5 % | not met | `build/ebcml -j 2 fit scl_buf_r scl_mux2_r --corner tt_1p20V_25C` (`reports/fit/summary.md`, column `eq7.2 unseen M worst %`) | G24 |
| C19 | use case 1 | Acceptance, the calculator each cell uses (eq. 7.2 with k W_n; eq. 7.42 two-pole for the followers; the book's eq. 4.22/4.8 with 4.25 for `cml_latch_p/r`): worst error on unseen region-M points ≤ 5 % | met | `build/ebcml fit scl_buf_r` (`RESULT ... m_worst_pct=`; `reports/fit/summary.md`: 0.66-4.36 %) | - |
| C20 | use case 1 | Errors in regions L and H reported as histograms | met | `build/ebcml fit scl_buf_r` (`reports/fit/scl_buf_r.md`, "Error histograms") | - |
| C21 | use case 2 | Setup and hold found by bisection with both a pass-fail and a 10 % clock-to-Q pushout criterion | met | `build/ebcml liberty --corner tt_1p20V_25C --cells scl_dlatch_r scl_dff_r -o /tmp/l` (`reports/liberty.md`, setup/hold table) | - |
| C22 | use case 2 | Clock-to-Q measured, delays at the differential crossing | met | `build/ebcml liberty --corner tt_1p20V_25C --cells scl_dlatch_r scl_dff_r -o /tmp/l` | - |
| C23 | use case 2 | Clock-to-Q predicted by the book's latch extension (eq. 6.11 with 6.14, D->Q by eq. 6.12) against the Liberty CK->Q, ≤ 10 % | not met | `build/ebcml liberty --corner tt_1p20V_25C --cells scl_dlatch_r scl_dlatch_p scl_dff_r scl_dff_p -o /tmp/l` (`RESULT ... c2q_model_worst_pct=`) | G4 |
| C24 | use case 2 | Index grids, units and the pct thresholds stated in the Liberty header; one library per corner with latch and ff groups, function strings, related_pin, timing_type, timing_sense and pg_pin; the convention for complementary pins written down | met | `build/ebcml libcheck samples` (`RESULT ... sta_warnings=0 ... content_errors=0`); `ctest --test-dir build -R golden` | - |
| C25 | use case 2 | The libraries pass the content checks a timing engineer would make (README, "Library content checks"), on the full cell set | not met | `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l && build/ebcml libcheck /tmp/l` (`RESULT ... content_errors=`) | G23 |
| C26 | use case 2 | Acceptance: constraints near zero carry an absolute bound of 2 ps, justified by the measured bisection resolution (widest final bracket 0.49 ps, a halved time step moves values ≤ 0.36 ps) | met | `build/ebcml liberty --corner tt_1p20V_25C --cells scl_dlatch_r scl_dff_r cml_latch_r -o /tmp/l` (`reports/liberty.md`: "Stated absolute bound: ±2 ps") | - |
| C27 | use case 3 | A divide-by-4 chain of SCL latches timed in OpenSTA (our Liberty, the project's SPEF) against a transistor-level ngspice run of the same divider | met | `build/ebcml divider` | - |
| C28 | use case 3 | Acceptance: OpenSTA's worst path within 10 % of ngspice (tt, ss, ff; PMOS and rppd latches) | met | `build/ebcml divider` (`RESULT ... path_err_pct=`; `reports/divider.md`: +4.4 to +8.1 %) | - |
| C29 | use case 3 | Acceptance: OpenSTA's maximum toggle frequency within 10 % of ngspice | met | `build/ebcml divider` (`RESULT ... fmax_err_pct=`; `reports/divider.md`: -1.7 to +2.6 %) | - |
| C30 | use case 4 | NM = Vswing/2 - VT ln(Vswing/VT - 2) recomputed against the book's single-ended Table 2.3 | met | `build/ebcml nm` (`RESULT table_rows=7 table_worst_mv=0.44`) | - |
| C31 | use case 4 | The formula compared with DC sweeps of the CML inverter, at its unity-gain points | met | `build/ebcml nm` (`reports/nm-bipolar.md`; `RESULT ... dc_worst_pct= dc_r_worst_pct=`) | - |
| C32 | use case 5 | Planted fault: the tail source's length doubled in the SCL latch, caught on clock-to-Q | met | `build/ebcml faults` (`RESULT faults_caught=k/n baseline=pass`) | - |
| C33 | use case 5 | Planted fault: the CL term of the fit scaled by 1000, caught on delay | met | `build/ebcml faults` | - |
| C34 | use case 5 | Planted fault: setup and hold of the flip-flop with the sign swapped, caught on the constraint | met | `build/ebcml faults` | - |
| C35 | next release | The open-circuit time-constant model of the second paper (the 0.69 factor, junction-capacitance coefficient K) as a peer calculator on the CML latch, compared on the same points | met | `build/ebcml fit cml_latch_r cml_latch_p` (`reports/fit/cml_latch_r.md`, rows `OCTC`) | - |
| C36 | next release | The keep-alive bias split simulated, its delay change reported (not required) | met | `build/ebcml keep-alive cml_latch_r` (`RESULT ... ckq_change_pct_min= ckq_change_pct_max=`) | - |
| C37 | next release | Corners stay within -40 to 125 C (cornerMOSlv, cornerHBT, cornerRES) | met | `build/ebcml corners`; `ctest --test-dir build -R Corner` | - |
| C38 | next release | Decks generated from templates (`decks/`), results cached by deck hash | met | `build/ebcml run tests/cases/scl_pair.sp` (twice: the second reads the cache); `ctest --test-dir build -R Render`, `-R Cache`, `-R DeckHash` | - |
| C39 | next release | Only measured numbers are written: a failed run is an error naming the deck, never a default | met | `build/ebcml run tests/cases/fail_timestep.sp` (one numbered line naming the deck) | - |
| C40 | CI | ngspice runs a fixed sample of cells and nets, and the models are written afresh (empty cache) | met | `build/ebcml check` | - |
| C41 | CI | OpenSTA reads every Liberty written, with no error or warning | met | `build/ebcml check` (`RESULT ... sta_warnings=0`) | - |
| C42 | CI | OpenSTA reads every SPEF written (the divider, the designs) with no error or warning; a warning fails the run | met | `build/ebcml check` (divider and design steps) | - |
| C43 | CI | OpenSTA writes and re-reads SDF on every library with no error or warning | met | `build/ebcml check` (`RESULT libs= ... sta_warnings=0`) | - |
| C44 | CI | Yosys maps a small design (a 4-bit counter) onto every library written | met | `build/ebcml check` (`RESULT ... yosys_ok=`) | - |
| C45 | CI | A model that neither tool reads (the fitted delay model) is played back in ngspice against the transistor netlist, worst ≤ 5 % | met | `build/ebcml check` (`RESULT ... playback_worst_pct=`) | - |
| C46 | CI | Kit reference, plain netlists, CI's sample: every table's median ≤ 25 %, and no kit cell of the sample fails | met | `build/ebcml check` (`RESULT ... kitref_median_pct= kitref_failed_cells=0`); the same kit run alone, `build/ebcml -j 2 kitref sg13g2_inv_1 sg13g2_nand2_1 sg13g2_xor2_1 sg13g2_mux2_1 sg13g2_dfrbp_1 --corner tt_1p20V_25C`: 0 failed, worst median 11.1 % | - |
| C47 | CI | Kit reference, plain netlists, the whole kit at six corners: every table's median ≤ 25 % | not met | `build/ebcml kitref --all --netlist both --corner tt_1p20V_25C tt_1p50V_25C ss_1p08V_125C ss_1p35V_125C ff_1p32V_m40C ff_1p65V_m40C` | G14 |
| C48 | CI | Kit reference, extracted netlists, inside CI: every table's median ≤ 10 % | not built | `build/ebcml check` (plain only) | G27 |
| C49 | CI | Kit reference, extracted netlists, the whole kit: every table's median ≤ 10 % | not met | `build/ebcml kitref --all --netlist extracted` | G15 |
| C50 | CI | Against direct transistor-level runs, worst ≤ 5 % over unseen points: the fitted calculators (playback in CI, fit reports) | met | `build/ebcml check` (`RESULT ... playback_worst_pct=`); `build/ebcml fit scl_buf_r` | - |
| C51 | CI | Against direct transistor-level runs, worst ≤ 5 % over unseen points: the book's eq. 7.2 with a, b, c | not met | `build/ebcml -j 2 fit scl_buf_r scl_mux2_r --corner tt_1p20V_25C` | G24 |
| C52 | CI | Against direct transistor-level runs, worst ≤ 5 % over unseen points: the Liberty tables read between their grid points (delay arcs; constraints ≤ 2 ps near zero) | not met | `build/ebcml liberty --corner tt_1p20V_25C -o /tmp/l` (`RESULT ... interp_median_pct= interp_worst_pct=`; `reports/liberty.md`, "Error bound per arc") | G10, G29 |
| C53 | CI | Against direct transistor-level runs, ≤ 10 % over whole timed paths: the divider and two designs in CI (path, fmax, power at tt) | met | `build/ebcml check` (`RESULT ... divider_path_err_pct= design_path_err_pct= design_fmax_err_pct= design_power_err_pct=`) | - |
| C54 | CI | ≤ 10 % over whole timed paths at tt, ss and ff, in the committed design and divider reports, written by the committed code | met | `build/ebcml design tests/cases/designs/counter4_en.v --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C` (and `adder4_reg.v`, `div4.v`, `lfsr8.v --cycles 32`); `build/ebcml divider` (reports written at 2a4b46b, with the 5 ps constraint step, and the wires of `spec/timing.yaml`, Metal2 from the kit's tech LEF: designs path -3.3..+7.7 %, fmax -6.2..+6.8 %, power -0.3..+3.2 %; divider path +4.4..+8.2 %, fmax -1.5..+2.9 %, power +0.4..+0.9 %) | - |
| C55 | CI | Planted fault: rise and fall swapped on an arc where they differ by more than the tolerance, caught by a value on that arc | met | `build/ebcml check` (faults step; `build/ebcml faults`) | - |
| C56 | CI | Planted fault: a unit off by 1000 (time_unit 1ps -> 1ns), caught by a value on that arc | met | `build/ebcml faults` | - |
| C57 | CI | Planted fault: a wrong timing sense (an inverter's arc stated positive_unate), caught by a value on that arc | met | `build/ebcml faults` | - |
| C58 | CI | Planted fault: one transistor's length doubled (the buffer's input device), caught by a value on that arc | met | `build/ebcml faults` | - |
| C59 | CI | Every planted fault caught by a value outside its tolerance on its arc, not by a simulator error; the unplanted baseline passes | met | `build/ebcml faults` (`RESULT faults_caught=k/n baseline=pass`) | - |
| C60 | CI | CI ends within 60 minutes | not met | `bench/ci_budget.sh build/ebcml -j 2` | G26 |
| C61 | CI | Independent check: every Liberty entry type (delay, transition, timing_sense, CK->Q, setup/hold, min_pulse_width, internal_power, leakage, pin capacitance, limits) against testbenches of its own, tight enough to catch a x2, a swapped edge or sense and a min written for a max, in CI on the sample's libraries; the designs' dynamic power against OpenSTA | not met | `build/ebcml xcheck samples/ebcml_tt_1p20V_25C.lib`; `build/ebcml check` (`RESULT ... xcheck_mismatches=`); `ctest --test-dir build -R XcheckPlanted` | G30 |
