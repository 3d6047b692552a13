# ErrorBoundCML

A C++17 characterizer for small current-mode logic (SCL/CML) cells on the IHP SG13G2 open kit. It
sizes the cells, runs ngspice on them, fits the closed-form delay models of Alioto & Palumbo
(*Model and Design of Bipolar and MOS Current-Mode Logic*, Springer 2005), measures delay, setup,
hold and clock-to-Q, and writes Liberty that OpenSTA and Yosys read. Design: `../shared/DESIGN.md`.

## On a fresh machine

Set up, build and run the main job (use case 1: fit the book's delay model eq. 7.2 to one ngspice
session of sweeps, derive tau_min, the PDP-optimal Iss and the Iss for a delay target, check each in
ngspice) on the default cell, the rppd-load SCL buffer:

    scripts/setup.sh && build/ebcml fit scl_buf_r

Run the tests (what CI runs, after `scripts/setup.sh`):

    ctest --test-dir build --output-on-failure -j"$(nproc)"

CI (`.ci/run`) then runs `build/ebcml check`, the CI sample from an empty cache (see Checks).

The machine image provides ngspice (with OSDI), OpenSTA (`sta`), Yosys, Icarus Verilog (`iverilog`,
`vvp`), Magic and the kit in `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). `scripts/setup.sh` installs
the rest from Debian by name, after one `apt-get update`: cmake, Eigen, GoogleTest, CLI11, yaml-cpp,
fmt, xxHash, gnuplot, GNU parallel, and ngspice or `iverilog` where missing. It then checks every
tool CI calls and prints its version, or stops with one line naming the tool: ngspice must load the
kit's `psp103.osdi` in a batch run, Icarus (the RTL reference of `ebcml design`) must be 10.0 or newer
for `-g2012`, and `sta`, `yosys`, `gnuplot`, GNU `parallel` and `git` must be on PATH. Magic serves
only extracted kit netlists (`ebcml kitref --netlist extracted`), which CI does not run (GAPS.md
G27); Debian 13 has no `magic` package, so setup prints its version where it is on PATH and
otherwise says that extracted runs will refuse. CI runs the tests and `ebcml check` with an
empty `HOME` and no `XDG_*` variable. Every library the mission names is served by Debian; none was
replaced.

## Commands

| command | what it does |
|---|---|
| `ebcml run DECK.sp [--corner C] [--set name=value]` | render a deck template for a corner, run ngspice (or read the cache), print its measurements |
| `ebcml corners` | the corner table (`corners.yaml`): kit sections, temperature, VDD, VCC |
| `ebcml kitref CELL...\|--all [--corner C...] [--netlist plain\|extracted\|both] [--report FILE] [-o DIR]` | characterise kit standard cells on the kit's own grids and compare every table with the kit's shipped Liberty of the same corner: every timing_type the kit uses (combinational, rising/falling_edge, clear/preset, three_state_enable/disable, setup/hold, recovery/removal, non_seq, min_pulse_width; `when` states), planned from the cell's Liberty logic; constraints by an in-session root search (steered by the pushout margin, Newton/IQI/Illinois and bisection, 0.5 ps); `--netlist extracted` characterises the netlists Magic extracts from the kit's GDS (kept under the cache); cells without timing are listed apart, a failing cell is named and the run goes on; `--report` writes the markdown report (`reports/kitref.md`), `-o` our Liberty of the kit cells; last line `RESULT kitref_cells= timing_types= tables= corners= plain_median_pct= extracted_median_pct= worst_pct= transients_per_constraint_point=` |
| `ebcml plan DIR <command ...>` | run `<command>` without running ngspice: every deck or sweep session not in the cache is written to `DIR/jobs/` with a line in `DIR/jobs.txt` (one `ngspice -b` session each) and `DIR/slurm.sh`; see Scale-out |
| `ebcml collect DIR` | read the finished jobs of `DIR` into the cache by their deck hashes; last line `RESULT jobs= finished= not_run= points= failed_points= decks=` |
| `ebcml nm [--report FILE] [--corner C] [--cell CELL] [--plot PNG]` | noise margins: eq. (2.24) vs the book's Table 2.3 row by row (V_T = 25 mV); the cells sized at their nominal point and DC-swept (`decks/cell_dc_transfer.sp`): npn13G2 `cml_latch_r/p` held transparent single-ended and differential vs eq. (2.24)/(2.14), the SCL buffers differential vs eq. (2.47); the bipolar rows also against the pair's transfer from the kit card, each transistor by VBIC's forward transport (base charge with the high-injection knee and the Early terms, r_e, r_b) at its own self-heated temperature (`src/nm/bipolar_dc.h`), a PMOS load by its curve measured in ngspice (`decks/pmos_load_iv.sp`); last line `RESULT table_rows= table_worst_mv= dc_cells= dc_worst_pct= dc_r_worst_pct=` |
| `ebcml static-levels [--report FILE]` | writes `reports/static-levels.md`: every cell sized at tt (sizes, swing, gain, NM, I_LOW/I_HIGH), the latch gain vs eq. (2.10), the kit's gain limit (gm/Id), stack headroom at every corner, the lower-input level shift, NM vs the book; last line `RESULT cells= corners= av_max= min_tail_headroom_mv= table_worst_mv= dc_worst_pct= headroom_not_sized=` (a cell whose nominal point does not size at a corner is marked in its row, not dropped); a cell may carry its own gain target in `cells/cells.yaml` (`av` with `av_reason`, measured): `scl_ls_r` at A_V = 1.6, since its pair sits in triode hot (at tt_1p20V_125C 1.6 sizes, 1.7 does not), and its common-mode resistor is sized for the 0.3 V shift on its own |
| `ebcml liberty --corner C [--corner C2 ...] -o DIR` | characterise every cell of `cells/cells.yaml` (biased by `Sizer::library_bias` at the corner: the family's Iss, or for PMOS-load SCL cells the Iss that holds their swing, since a triode PMOS load moves with the corner: 1.29 V of swing for 0.6 V at ss_1p08V_125C with the Iss of tt) and write `DIR/ebcml_<corner>.lib` (NLDM arcs, pin capacitance, clock-to-Q, setup/hold with pass-fail and 10 % criteria) plus `DIR/ebcml_<corner>.c2q` (latch model error: CK->Q by eq. 6.11 with 6.14 on the scl_mux2 select arc, D->Q by eq. 6.12, the MUX fitted with the latch's own devices (its netlist's finger width) and CL' = CL + C_D + the hold pair's C_gd, `src/char/latch_c2q_model.h`; read by `libcheck`) and `reports/liberty.md`; `--keep-going` leaves a failing cell out (a netlist or catalog error included) and names it; `--catalog FILE` another cell catalog; last lines `RESULT corner= cells= arcs= left_out= c2q_model_worst_pct= dq_model_worst_pct= wall_s=` |
| `ebcml xcheck LIB [--cells CELL...] [--report FILE]` | the independent check (see Independent check): every Liberty entry type of a library written by `ebcml liberty` against testbenches of its own (`decks/xcheck/`), at the smallest and largest index corner and the middle of every table, each within the tolerance of its type (`src/xcheck/tolerance.cpp`, `src/defaults.h` `kXcheck*`); a summary per type, one `MISMATCH` line per entry outside its tolerance (the pass-fail setup/hold beside the pushout one), `--report` every entry as a markdown table; exits non-zero on a mismatch; last line `RESULT xcheck cells= entries= types= worst_pct= worst_ps= mismatches=` |
| `ebcml libcheck DIR` | on every `.lib` in DIR: the content checks (see Library content checks), OpenSTA read check, Yosys maps a 4-bit counter (`tcl/`), OpenSTA times it and round-trips SDF; any warning or content error fails; each content error is one line naming the file, cell, pin/arc and table point; `c2q_model_worst_pct` is the worst of the `.c2q` sidecars next to the libraries (`na` without); last line `RESULT libs= cells= arcs= sta_warnings= yosys_ok= c2q_model_worst_pct= content_errors=` |
| `ebcml size CELL [--corner C] [--iss I --vswing V] [--as-is]` | book §7.3 sizing (Table 7.1) verified by ngspice `op`: sizes, measured swing, Av, NM, stack headroom |
| `ebcml fit CELL... [--corner C] [--arc ARC]` | use case 1: one ngspice session per sweep (Iss x Vswing x CL, each point re-sized; `--arc S` fits another input's arc, e.g. the MUX's select), eq. 7.2 and its named variants fitted, checked on unseen points on and between the fitted swings, tau_min (7.3), Iss_opt_PDP (7.5), Iss for a target (7.7, and as the root of the calculator form, whose error is `target_err_pct`) each checked by ngspice; writes `reports/fit/CELL.md`; last line `RESULT cell= arc= model= m_worst_pct= m_n= l_worst_pct= h_worst_pct= between_worst_pct= target_err_pct=`; the npn13G2 latches `cml_latch_r/p` instead get the book's bipolar models (§4.9: simple eq. 4.18/4.20 with 4.24, accurate eq. 4.22/4.8 with 4.25 fitted by eq. 4.9, the calculator), the Kakani-Dai-Jaeger OCTC peer and eq. 7.2 on Iss 10-100 % of the peak-f_T current x CL 0-100 fF x Vswing 0.4/0.5/0.6 V, CK->Q and D->Q; last line `RESULT cell= model= m_worst_pct= m_median_pct= m_n= ckq_worst_pct= dq_worst_pct= eq72_worst_pct= octc_worst_pct= simple_worst_pct= not_holding=` (grid points where a hold check found no latch, left out and listed) |
| `ebcml npn [--corner C ...] [--report FILE]` | npn13G2 (Nx = 1): its VBIC parameters read from the kit's card per corner (`src/kit/npn_params.h`), f_T(I_C) and the peak-f_T current in ngspice (`decks/npn_ft.sp`), the card's depletion capacitances against VBIC's op values; writes `reports/npn13g2.md`; last line `RESULT npn corner= peak_ic_ma= peak_ft_ghz= cap_worst_pct=` |
| `ebcml keep-alive [CELL] [--corner C]` | the keep-alive bias split of Kakani-Dai-Jaeger on the CML latch (20 % of the clock pair's current to the data pair, total unchanged) at 10-30 % of the peak-f_T current: CK->Q and held levels against the plain bias; writes `reports/keep-alive-CELL.md`; last line `RESULT cell= corner= ckq_change_pct_min= ckq_change_pct_max= swing_against_change_pct=` |
| `ebcml playback CELL... [--corner C] [--arc ARC] [--vswing V...] [--cl C...]` | the calculator's delay (the same evaluation as `predict`) as a delay element in ngspice against the transistor cell on points the fit never saw (default: the fitted swings, CL 3 and 25 fF; or the swings and loads given); last line `RESULT playback_cells= points= playback_worst_pct= bound_pct= within_bound=` |
| `ebcml predict CELL --iss I --vswing V --cl C [--corner C] [--arc ARC]` | the fitted SCL delay model as a calculator: the delay at any point inside the fitted ranges (Vswing and CL of the fit's grid, interpolated between fitted swings; Iss from I_LOW to the top of region H) with the fit's stated error bound (its worst error on unseen points plus the spread of the worst point's error read at the delay decks' three steps, tau/15 of the fit, tau/200 of the playback and tau/400: the playback reads at another step than the fit, `src/defaults.h`); outside them one line naming the range; last line `RESULT cell= arc= corner= model= tau_ps= bound_pct=` |
| `ebcml faults [--corner C]` | planted faults (netlist, library, fitted model), each re-characterised where it touches and shown CAUGHT by a value outside a tolerance from measured repeatability on its named arc; the unplanted baseline must pass; last line `RESULT faults_caught=k/n baseline= rep_delay_pct= rep_constraint_ps=` |
| `ebcml check [-o DIR] [--reuse-cache]` | the CI sample from an empty cache (see Checks); last line `RESULT faults_caught= kitref_median_pct= kitref_failed_cells= playback_worst_pct= sta_warnings= content_errors= xcheck_mismatches= divider_path_err_pct= divider_fmax_err_pct= divider_power_err_pct= design_path_err_pct= design_fmax_err_pct= design_power_err_pct= design_dynamic_power_err_pct= design_limit_violations= elapsed_s=` (errors signed, the worst by magnitude; every field bounded: `tests/gates.md`, `check.*`) |
| `ebcml divider [--corner C] [--variant p\|r] [--lib-dir DIR]` | a divide-by-4 of four SCL D latches (2-bit Johnson counter) timed by OpenSTA (`tcl/divider.tcl`, our Liberty, the project's SPEF) against the same cells and wires in ngspice: worst path and maximum toggle frequency (in-session bisection); OpenSTA's fmax from the Liberty alone (its latch borrowing and the latches' min_pulse_width, the phase width of a two-phase chain of the latch), the hand-off reading (opening-edge setup measured in ngspice) as a cross-check; default tt/ss/ff and both variants; writes `reports/divider.md`; last lines `RESULT corner= variant= path_err_pct= fmax_err_pct= fmax_spice_ghz= fmax_handoff_err_pct= power_err_pct=` |
| `ebcml design RTL.v [--top T] [--corner C ...] [--lib-dir DIR] [--netlist N.v]` | Yosys maps the RTL onto our Liberty (`tcl/design_synth.tcl`: dfflibmap/abc -liberty; `cml_*`, `*_p`, `scl_buf_sf_*`, `scl_ls_*` dont_use), a pass inserts the level shifter `scl_ls_r` on every net feeding a lower-level pin (DESIGN.md "Levels"), OpenSTA times the netlist from Liberty + SPEF + ordinary SDC (`tcl/design.tcl`: minimum period, worst setup and hold path, report_power, report_check_types -max_slew -max_capacitance), ngspice runs the same netlist at transistor level (`decks/design.sp`): outputs checked cycle by cycle against Icarus Verilog at 1.1 x the minimum period (`--cycles N`, default 24; for a design without data inputs the report states how much of its outputs' repeating sequence the cycles cover), the worst path and supply power in the same run, fmax by bisection; dynamic power: the check run's supply power less the static power of the states it visits (the same deck with the clock slowed so that each state is held 2 ns, as the Liberty's leakage_power holds a cell's inputs, `decks/design_static.control`) against OpenSTA's internal + switching power at the check period with the check run's activities (every net's crossings per cycle and time high, `decks/design_activity.control`, set by `set_power_activity` in `tcl/design_power.tcl`, whose clock is declared without a source so that OpenSTA's propagation reaches designs without data inputs); `--netlist` takes a hand-written netlist as it is (a level violation is rejected by instance and pin); writes `reports/design-<top>.md`; designs in `tests/cases/designs/`; last lines `RESULT design= corner= function= path_err_pct= fmax_err_pct= power_err_pct= dynamic_power_err_pct= cells= limit_violations=` (pins outside the Liberty's max_transition / max_capacitance) |

Global options: `--cache DIR` (default `$EBCML_CACHE`, else `~/.cache/ebcml`; checked writable
before any run), `-j N` parallel ngspice processes (default `$EBCML_JOBS`, else the cores; either
must be a positive whole number), `--corners FILE`; no run is limited in seconds: each ngspice
transient stops after K x tstop/tmax accepted timepoints (`{{tran_bound}}`, `src/defaults.h`), a
failure naming the deck and the count, and while one runs long a line names its deck every 30 s on
a terminal, every 300 s in a log. SIGINT/SIGTERM kill every ngspice child, let cache writes in flight finish and exit
128 + signal with one line; what was measured stays cached. Index grids (`liberty --transitions-ps
--loads-ff --constraint-ps`) must be positive (a load may be 0) and strictly increasing, at most 16
values each (`src/defaults.h` says why). Every number an option, a `--set`, `corners.yaml`,
`cells/cells.yaml` or a Liberty table gives must be finite and within its unit's magnitude (1e6 ps,
1e6 fF, 10 V, 1 A, 1 GOhm, 1000 for a gain; `src/defaults.h` `Magnitude` says why): `inf`, `nan`
and `1e300` get one line naming the option or file and the value. OpenSTA, Yosys, Icarus, Magic and
gnuplot run without a limit in seconds: each ends with its finite script (Icarus with the
testbench's `$finish` after `--cycles` cycles; an RTL with a combinational loop, which would hold it
at one instant, is refused by Yosys first). Failed decks are kept under `$EBCML_WORK` (default
`/tmp/ebcml-work-$UID`) with their `ngspice.log` (`EBCML_KEEP=1` keeps every deck); every error names that deck file and line.

## Deck templates

Templates are SPICE files with `{{name}}` placeholders and nothing else. Every template may use
`{{models}}` (the corner's `.lib cornerMOSlv.lib …`, `cornerHBT`, `cornerRES` lines and `.temp`),
`{{vdd}}`, `{{vcc}}`, `{{temp_c}}`, `{{corner}}`, `{{cells_dir}}`. A placeholder with no value is an
error naming the template and line. `run --set name=value` must name a placeholder of the template;
`--set temp_c|vdd|vcc=` change the corner (its `.temp` line too) and are held to the checks of
`corners.yaml` (−40…125 °C, positive supplies).

Every transient in a template is bounded by a count: `set ebc_tran = ( "tstep" "tstop" [0 tmax] )`,
then `{{tran_bound}}` (the lines of `decks/tran_bound.control`, which arm ngspice's `stop after N`
with N = 20 x tstop / tmax, at most 999999), then `tran $ebc_tran`. The runner refuses a control
block whose `tran` or `run` is not armed so, and gives a deck without a control block (what `ebcml
run` gets) the block `decks/netlist_tran.control`, armed from its own `.tran` line. A transient that
reaches N fails with one line naming the deck and the count. Every ngspice run reads the kit's
`.spiceinit` plus `set num_threads=1` (`kit::staged_spiceinit`) and has `OMP_NUM_THREADS=1`.

A sweep is one ngspice session: the points become vectors of the `.control` block of
`decks/sweep.control`, which loops with `alterparam` + `reset`, printing `BEGIN k` and
`POINT k name=value …` per point. Each finished point is cached as it arrives, so a killed sweep
resumes. Element and source lines that testbenches generate (supplies, inputs, loads, instances)
come from one module, `src/deck/spice_line.h`.

## Source layout

One folder per stage; data flows forward only (`../shared/DESIGN.md` gives the pipeline). `src/cli/`
only registers each subcommand's options and calls one function of `src/study/` (one file per
command: `study/check.cpp` is the CI sample, `study/static_levels_report.cpp` the static-level
report, …). Defaults (corners, grids, resolution, settle times, bounds, the timepoint bound, the
limits on grid sizes) are in `src/defaults.h`.

| folder | what it holds |
|---|---|
| `src/kit/` | the kit on disk, its tech LEF's interconnect values, corners (`corners.yaml` → deck variables, in `corner_vars` only), npn13G2 VBIC parameters from the kit's card, Magic extraction |
| `src/deck/` | template rendering (`{{name}}` only), deck hash, the element/source lines testbenches generate |
| `src/spice/` | ngspice in batch, sweep sessions (`decks/sweep.control`), output parsing, the process pool, plan/collect |
| `src/cache/` | results by deck hash (atomic write, checksum on read) |
| `src/cells/` | the cell catalog (`cells/cells.yaml`), cell specs, testbench instances |
| `src/sizing/` | book §7.3 sizing, device curves (g_m/I_D, C_OX), npn13G2 f_T |
| `src/fit/` | delay models and their fits: SCL eq. 7.2 (`scl_delay`), the bipolar §4 models and the CML latch, the OCTC peer, the calculator, playback, keep-alive |
| `src/nm/` | noise margins: eq. 2.14/2.24/2.47, the book's Table 2.3, DC transfers of the cells, the bipolar DC model |
| `src/char/` | characterisation of our cells (delay/slew tables, constraints, clock-to-Q, pin capacitance, power, pulse width, error bound per arc, one corner's library) and of the kit's cells (`kit_*`: the kit reference) |
| `src/liberty/` | the Liberty model, reader, writer, limits and content checks |
| `src/sta/` | OpenSTA and Yosys runs, SPEF, library checks, the timing spec (`spec/timing.yaml`) |
| `src/divider/`, `src/design/` | the divide-by-4, and synthesized designs (Yosys → OpenSTA ↔ ngspice), with their level rules |
| `src/faults/` | planted faults and the arc probes that catch them |
| `src/report/` | markdown, histograms, gnuplot, `GAPS.md`, `CHECKLIST.md`, the commit line of every report's header |
| `src/study/` | one study per command, with its report |
| `src/util/` | numbered errors and warnings, interrupt handling, text, YAML |

## Cache

Key: hash (xxh3-128) of the rendered deck, the staged `.spiceinit`, every model/netlist file the deck
loads (followed through `.lib`/`.include`, plus the OSDI files) and `ngspice --version`. Value:
the measured numbers only, or the error of a failed run; each entry carries a checksum, and a
truncated or altered entry is re-run.

## Scale-out

The built-in pool runs ngspice sessions on this machine (`-j N`). To spread them over more machines,
let an existing engine run them and read the results back:

    build/ebcml plan /shared/plan kitref --all --corner ss_1p08V_125C    # writes jobs, runs nothing
    cd /shared/plan && parallel -j 8 < jobs.txt                          # here, or across hosts:
    parallel -j 8 --sshlogin 8/host1,8/host2 --workdir /shared/plan < jobs.txt
    sbatch --array=1-$(wc -l < jobs.txt) slurm.sh                        # or on a Slurm cluster
    build/ebcml collect /shared/plan                                      # results into the cache
    build/ebcml kitref --all --corner ss_1p08V_125C                       # reads them, writes the report

Each line of `jobs.txt` is one `ngspice -b` session run from the plan folder; the hosts need ngspice
with OSDI, the kit at `$PDK_ROOT` (the same path, or `PDK_ROOT` set there) and the plan folder on a
shared path (extracted netlists live under the cache: put `--cache` on the shared path too). A run
that depends on another's result (a point re-run with a smaller step, a longer settle window) shows
up in the next `plan`: repeat plan, run, collect until `plan` writes 0 jobs. The results are the
same numbers the pool gets: `tests/cli/plan_collect.sh` checks that the Liberty is byte-identical.

On a cluster, step by step (the plan folder and the cache on a file system every node mounts):

1. `build/ebcml --cache /shared/cache plan /shared/plan kitref --all --netlist both --corner C...`
   on the login node: it runs no ngspice; Magic extracts the cells first (under the cache).
2. GNU parallel over ssh hosts: `parallel -j 8 --sshlogin 8/node1,8/node2 --env PDK_ROOT
   --workdir /shared/plan --joblog /shared/plan/joblog < jobs.txt` (`--env` passes the kit path;
   `--resume-failed --joblog ...` re-runs only what failed). Or Slurm: `cd /shared/plan && sbatch
   --array=1-$(wc -l < jobs.txt)%64 slurm.sh` (`%64`: at most 64 tasks at once; split the range into
   several `sbatch` calls when it exceeds the site's `MaxArraySize`). Each task runs line
   `$SLURM_ARRAY_TASK_ID` of `jobs.txt` and writes `ngspice.out` beside its deck.
3. `build/ebcml --cache /shared/cache collect /shared/plan`: `not_run=` counts jobs without output
   (run them again); a job that failed in ngspice is stored as that failure, as a local run would be.
4. Repeat 1-3 with a fresh plan folder until `plan` prints `PLAN 0 jobs`; then the command itself
   (without `plan`) reads everything from the cache and writes the report.

## Checks

`ebcml check` is what CI runs after the unit tests, afresh from an empty cache: the sample cells
`scl_buf_r scl_inv_r scl_and2_r scl_xor2_r scl_mux2_r scl_dlatch_r scl_dlatch_p scl_dff_r scl_ls_r` at
`tt_1p20V_25C` and `ss_1p08V_125C` written as Liberty; OpenSTA reads each library, Yosys maps a
4-bit counter onto it, OpenSTA times the netlist and writes and re-reads SDF (no warning allowed);
the divide-by-4 (rppd latch, tt) in OpenSTA with the project's SPEF against ngspice (10 %); the
divide-by-4 and the 4-bit counter as RTL (`tests/cases/designs/div4.v`, `counter4_en.v`: its carry chain runs
through level shifters) through `ebcml design` at tt on the sample's library (function over 16 cycles, path, fmax
and power within 10 %); the
fitted model of `scl_buf_r` and `scl_mux2_r` played back (5 %); the kit reference on
`sg13g2_inv_1 nand2_1 xor2_1 mux2_1 dfrbp_1` (every table's median within 25 %; a kit cell that fails is named
and counted in `kitref_failed_cells=`, which must be 0); and the planted
faults (all caught, baseline passing). The content checks of `libcheck` run on the sample's libraries
too: their count by kind is printed, every finding is written to `<out>/content_errors.txt`, and
`content_errors=` must be 0; the independent check (`ebcml xcheck`, see Independent check) runs on
each of the sample's libraries, its reports written to `<out>/xcheck_<library>.md`, and
`xcheck_mismatches=` must be 0; OpenSTA's `report_check_types -max_slew -max_capacitance` on the
designs must find no violation (`design_limit_violations=0`). Any failure exits non-zero after the
summary.

## Independent check

`ebcml xcheck LIB` compares every entry type a library holds with simulations that share nothing
with the characterisation but the runner and the cell netlists: its decks (`decks/xcheck/`) have
their own stimulus and `.meas` statements, and DC `.op` gives the static quantities. Each cell is run
at what the file states: the corner (`default_operating_conditions`), the supply (`voltage_map`), the
bias and swing of the cell's comment (`Iss = ... VBN = ... V`, `Vswing = ... V`), the level shift of
lower-level pins and the constraint load of the header (`src/xcheck/bench.h`). Every table is read at
its smallest and largest index corner and its middle (`src/xcheck/plan.h`):

| entry type | Liberty entries | the check's own value | tolerance |
|---|---|---|---|
| delay, clock_to_q | `cell_rise`, `cell_fall` (combinational; rising_edge / falling_edge) | one input (clock) edge from the DC point of the level before it, the worst over the sensitising states of the library's `function` | 1 % or 0.5 ps |
| transition | `rise_transition`, `fall_transition` | the same runs, 20-80 % of the output's settled swing | 1 % or 0.5 ps |
| timing_sense | `timing_sense` | the direction the output takes when the related pin rises, in every state (non_unate: CK->Q follows the data both ways) | equal |
| setup, hold | `rise_constraint`, `fall_constraint` of setup_* / hold_* | bisection in one session by the header's 10 % pushout criterion; the pass-fail value printed beside it | 1 ps |
| min_pulse_width | `rise_constraint` (high), `fall_constraint` (low) | the flip-flop's narrowest pulse, the latch's phase width in a two-phase chain | 1 % or 1 ps |
| internal_power | `rise_power`, `fall_power` | the supply energy of the edge above the static power, less 1/2 CL Vsup^2 | 3 % or 1 fJ |
| leakage_power, cell_leakage_power | per `when` state, their mean | `.op` in the state (a stored value both ways) | 1 % |
| capacitance | `rise_capacitance`, `fall_capacitance`, `capacitance` | the charge into the pin's P side over its own ramp, the median over the library's grid (the cell's delay transitions at its first, middle and last load), as the header defines it | 3 % |
| max_transition, max_capacitance | pin limits and `default_max_*` | the index ranges; max_capacitance also the output transition the check's run gives at the top load | equal |
| bias | the Iss of the cell's comment | the tail current at `.op` with the stated VBN, where the first input drives the output | 1 % |

On the committed samples (tt, ss, ff) it finds no mismatch in 305 entries of 14 types each. It found the
20 ps largest step of our cells' setup/hold runs 1.0-1.7 ps off on the flip-flops; they now step at most
5 ps (`defaults::kConstraintMaxStep_ps`).

`tests/unit/test_xcheck_planted.cpp` plants errors in a copy of `samples/ebcml_ff_1p32V_m40C.lib` and
requires each to fail on its own entry: every type x2, rise/fall swapped on the flip-flop's CK
capacitance and min_pulse_width, setup and hold swapped, `timing_sense` flipped, the pass-fail setup
written for the pushout one, the smallest index written as `max_transition`. `ebcml check` runs the
check on the CI sample's libraries (`xcheck_mismatches=`, bounded at 0).

## Timing spec and gates

`spec/timing.yaml` holds every value that sets up OpenSTA and the wires both tools see, and nothing
else does (`src/sta/timing_spec.h` reads it; `ebcml design`, `ebcml divider` and `ebcml check` pass
its SDC to `tcl/design.tcl` / `tcl/divider.tcl` and write their SPEF and ngspice wires from it):

    sdc:
      design:  {period_lo_ps: 1, period_hi_ps: 100000, period_resolution_ps: 0.05, report_period_factor: 1.1,
                clock_transition_ps: 20, input_transition_ps: 20, input_delay_ps: 30, output_delay: none,
                output_load_ff: 5}
      divider: {period_lo_ps: 1, period_hi_ps: 20000, period_resolution_ps: 0.05, clock_transition_ps: 20,
                output_load_ff: 0}
    derates: {early: 1.0, late: 1.0}      # compared with ngspice on the same netlist: no OCV to cover
    liberty_limits: {lower_capacitance_to_max_transition: true}
    wires: {lef: libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, layer: Metal2, via: Via1, vias_per_branch: 2,
            design: {trunk_length_um: 10, length_per_load_um: 10},
            divider_length_um: {q1: 20, q2: 30, q3: 40, q4: 50}}
    rc_corners: {typ: {r_scale: 1.0, c_scale: 1.0}}
    corner_rc: {tt_1p20V_25C: typ, ss_1p08V_125C: typ, ...}   # every corner of corners.yaml

(the file itself says why each value is what it is). The wires' R and C per um come from the kit's
tech LEF for the layer at its WIDTH (Metal2: 0.515 Ohm/um, 0.093 fF/um; Via1 20 Ohm): per net and side
a capacitance C/um x (trunk + loads x length per load) at the driver and to each load pin
R/um x (trunk + length per load) + two vias. The kit states one set of interconnect values and its own
flow pairs it with every corner, so one RC corner serves them all. `tests/unit/test_timing_spec.cpp`
compares OpenSTA's own `write_sdc` of both flows (clock and input transitions, input delay, output load,
no output delay, no derate applied, the report period), their SPEF, the ngspice design deck and the
divider's wire elements at every corner of `samples/`, and the limits of each sample library, with the
spec; a planted change to any of them fails it, and a changed spec changes what the flows write.

`tests/gates.md` lists every gate (a bound a figure, an input or a file is held to) with its bound,
side, kind and two tests: one just past the limit on each side, which must fail, and one just inside,
which must pass (`GatesTable.*`, `gates_tests_exist`). `ebcml design` and `ebcml divider` exit non-zero
after their report when a bounded figure is outside its bound and no row of `GAPS.md` names it.

## Unmet figures and releases

`GAPS.md` is the one list of figures not yet met (figure, bound, measured value, the command that
measures it). `.ci/run` prints it at its end. A bounded `RESULT` field of `ebcml check` outside its
bound fails CI unless a row keyed `check:<field>` names it (src/report/gaps.h); nothing else is
skipped. `scripts/release.sh VERSION` tags `vVERSION` only while the list is empty, and otherwise
refuses and prints the rows (`tests/cli/release_gate.sh`). `CHECKLIST.md` lists every cell, use-case
row, CI row and planted fault of the mission with its status (`met`, `not met`, `not built`) and the
command that shows it; a row that is not met points to its row here (`tests/unit/test_checklist.cpp`
fails otherwise). Every report in `reports/` names in its header the commit it was written at.

## Messages

Every error is one line, `ebcml: E<nnnn> <file>: <cause>`; warnings are `ebcml: W<nnnn> ...`. Each
call site has its own number, in blocks of 200 per stage folder (`src/util/error.h` lists them);
`tests/cli/message_numbers.sh` fails on an unnumbered site, a repeated number or a number outside its
folder's block. A failed ngspice point keeps its number when a caller passes it on.

## Library content checks

`ebcml libcheck` (src/liberty/content_check.h) rejects, on every library, what a timing engineer
would: a delay or transition that falls as the load grows; a non-monotonic step in input transition
(a step whose sign is opposite to the previous one) unless re-measured; a negative transition; a
negative `cell_rise`/`cell_fall` without a stated reason; a constraint point more than the stated
accuracy off the table's least-squares quadratic surface (1, x, y, x², xy, y² over the index values,
src/liberty/smooth_surface.h) unless re-measured; a pin without `max_transition` (inputs, outputs) or
`max_capacitance` (outputs) and no `default_max_*`; a clock pin (related_pin of a setup, hold, edge or
pulse-width group, or in an ff's `clocked_on` / a latch's `enable`) without `clock : true`; an index not
strictly increasing; a `function`, `next_state`, `clocked_on`, `enable`, `data_in`, `clear`, `preset` or
`when` that is no Liberty boolean expression over the cell's pins. The stated accuracy is the header
sentence `Constraint values are accurate to +-A ps`. A library states the rest with two user attributes
on the timing group, declared at library level (OpenSTA and Yosys read them with no warning):

    define (ebcml_negative_delay_reason, timing, string);
    define (ebcml_remeasured, timing, string);
    timing () {
      ebcml_negative_delay_reason : "<the measured reason>";
      ebcml_remeasured : "cell_rise[1][0] cell_rise[2][0] rise_constraint[2][1]";

`ebcml_remeasured` lists the points (`TABLE[i][j]`, index positions from 0) the characterizer re-ran at
half the time step and found reproduced (src/liberty/arc_records.h); a step in input transition passes
when both its points are listed, a constraint point when it is listed (it then leaves the fit).

Golden tests (`tests/golden/`, run by ctest): the Liberty writer's output on a fixed hand-built
library and OpenSTA's `report_lib_cell` / `report_checks` log on each `samples/` library, diffed
against their `.ok` files (version, date and path lines dropped); after a reviewed change,
`EBCML_GOLDEN_UPDATE=1 ctest --test-dir build -R golden` rewrites them.

## Benchmarks

    build/bench_sweep 100

One 100-point session against 100 separate ngspice processes on an SCL pair; last line
`RESULT overhead=<session wall / ngspice analysis time> speedup=<separate / session>`.
