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

The machine image provides ngspice (with OSDI), OpenSTA (`sta`), Yosys and the kit in
`$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). `scripts/setup.sh` installs the rest from Debian by
name: cmake, Eigen, GoogleTest, CLI11, yaml-cpp, fmt, xxHash, gnuplot, GNU parallel. Extracted kit netlists
need Magic on PATH (`ebcml kitref --netlist extracted`).

## Commands

| command | what it does |
|---|---|
| `ebcml run DECK.sp [--corner C] [--set name=value]` | render a deck template for a corner, run ngspice (or read the cache), print its measurements |
| `ebcml corners` | the corner table (`corners.yaml`): kit sections, temperature, VDD, VCC |
| `ebcml kitref CELL...\|--all [--corner C...] [--netlist plain\|extracted\|both] [--report FILE] [-o DIR]` | characterise kit standard cells on the kit's own grids and compare every table with the kit's shipped Liberty of the same corner: every timing_type the kit uses (combinational, rising/falling_edge, clear/preset, three_state_enable/disable, setup/hold, recovery/removal, non_seq, min_pulse_width; `when` states), planned from the cell's Liberty logic; constraints by an in-session root search (Illinois + bisection, 0.5 ps); `--netlist extracted` characterises the netlists Magic extracts from the kit's GDS (kept under the cache); cells without timing are listed apart, a failing cell is named and the run goes on; `--report` writes the markdown report (`reports/kitref.md`), `-o` our Liberty of the kit cells; last line `RESULT kitref_cells= timing_types= tables= corners= plain_median_pct= extracted_median_pct= worst_pct= transients_per_constraint_point=` |
| `ebcml plan DIR <command ...>` | run `<command>` without running ngspice: every deck or sweep session not in the cache is written to `DIR/jobs/` with a line in `DIR/jobs.txt` (one `ngspice -b` session each) and `DIR/slurm.sh`; see Scale-out |
| `ebcml collect DIR` | read the finished jobs of `DIR` into the cache by their deck hashes; last line `RESULT jobs= finished= not_run= points= failed_points= decks=` |
| `ebcml nm [--report FILE] [--corner C] [--cell CELL] [--plot PNG]` | noise margins: eq. (2.24) vs the book's Table 2.3 row by row (V_T = 25 mV); the cells sized at their nominal point and DC-swept (`decks/cell_dc_transfer.sp`): npn13G2 `cml_latch_r/p` held transparent single-ended and differential vs eq. (2.24)/(2.14), the SCL buffers differential vs eq. (2.47); last line `RESULT table_rows= table_worst_mv= dc_cells= dc_worst_pct=` |
| `ebcml static-levels [--report FILE]` | writes `reports/static-levels.md`: every cell sized at tt (sizes, swing, gain, NM, I_LOW/I_HIGH), the latch gain vs eq. (2.10), the kit's gain limit (gm/Id), stack headroom at every corner, the lower-input level shift, NM vs the book; last line `RESULT cells= corners= av_max= min_tail_headroom_mv= table_worst_mv= dc_worst_pct=` |
| `ebcml liberty --corner C [--corner C2 ...] -o DIR` | characterise every cell of `cells/cells.yaml` (biased by `Sizer::library_bias` at the corner: the family's Iss, or for PMOS-load SCL cells the Iss that holds their swing, since a triode PMOS load moves with the corner: 1.29 V of swing for 0.6 V at ss_1p08V_125C with the Iss of tt) and write `DIR/ebcml_<corner>.lib` (NLDM arcs, pin capacitance, clock-to-Q, setup/hold with pass-fail and 10 % criteria) plus `DIR/ebcml_<corner>.c2q` (eq. 6.14 clock-to-Q model error, read by `libcheck`) and `reports/liberty.md`; `--keep-going` leaves a failing cell out and names it; last lines `RESULT corner= cells= arcs= left_out= c2q_model_worst_pct= wall_s=` |
| `ebcml libcheck DIR` | on every `.lib` in DIR: OpenSTA read check, Yosys maps a 4-bit counter (`tcl/`), OpenSTA times it and round-trips SDF; any warning fails; `c2q_model_worst_pct` is the worst of the `.c2q` sidecars next to the libraries (`na` without); last line `RESULT libs= cells= arcs= sta_warnings= yosys_ok= c2q_model_worst_pct=` |
| `ebcml size CELL [--corner C] [--iss I --vswing V] [--as-is]` | book §7.3 sizing (Table 7.1) verified by ngspice `op`: sizes, measured swing, Av, NM, stack headroom |
| `ebcml fit CELL... [--corner C]` | use case 1: one ngspice session per sweep (Iss x Vswing x CL, each point re-sized), eq. 7.2 and its named variants fitted, tau_min (7.3), Iss_opt_PDP (7.5), Iss for a target (7.7) each checked by ngspice; writes `reports/fit/CELL.md`; last line `RESULT cell= model= m_worst_pct= m_n= l_worst_pct= h_worst_pct= target_err_pct=` |
| `ebcml playback CELL... [--corner C]` | the fitted model as a delay element in ngspice against the transistor cell on points the fit never saw; last line `RESULT playback_cells= points= playback_worst_pct=` |
| `ebcml faults [--corner C]` | planted faults (netlist, library, fitted model), each re-characterised where it touches and shown CAUGHT by a value outside a tolerance from measured repeatability on its named arc; the unplanted baseline must pass; last line `RESULT faults_caught=k/n baseline= rep_delay_pct= rep_constraint_ps=` |
| `ebcml check [-o DIR] [--reuse-cache]` | the CI sample from an empty cache (see Checks); last line `RESULT faults_caught= kitref_median_pct= playback_worst_pct= sta_warnings= elapsed_s=` |
| `ebcml divider [--corner C] [--variant p\|r] [--lib-dir DIR]` | a divide-by-4 of four SCL D latches (2-bit Johnson counter) timed by OpenSTA (`tcl/divider.tcl`, our Liberty, the project's SPEF) against the same cells and wires in ngspice: worst path and maximum toggle frequency (in-session bisection); default tt/ss/ff and both variants; writes `reports/divider.md`; last lines `RESULT corner= variant= path_err_pct= fmax_err_pct= fmax_spice_ghz=` |

Global options: `--cache DIR` (default `$EBCML_CACHE`, else `~/.cache/ebcml`), `-j N` parallel
ngspice processes, `--corners FILE`. Failed decks are kept under `$EBCML_WORK` (default
`/tmp/ebcml-work-$UID`) with their `ngspice.log` (`EBCML_KEEP=1` keeps every deck); every error names that deck file and line.

## Deck templates

Templates are SPICE files with `{{name}}` placeholders and nothing else. Every template may use
`{{models}}` (the corner's `.lib cornerMOSlv.lib …`, `cornerHBT`, `cornerRES` lines and `.temp`),
`{{vdd}}`, `{{vcc}}`, `{{temp_c}}`, `{{corner}}`, `{{cells_dir}}`. A placeholder with no value is an
error naming the template and line.

A sweep is one ngspice session: the points become vectors of a generated `.control` block that
loops with `alterparam` + `reset`, printing `BEGIN k` and `POINT k name=value …` per point. Each
finished point is cached as it arrives, so a killed sweep resumes.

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

## Checks

`ebcml check` is what CI runs after the unit tests, afresh from an empty cache: the sample cells
`scl_buf_r scl_inv_r scl_and2_r scl_xor2_r scl_mux2_r scl_dlatch_r scl_dlatch_p scl_dff_r` at
`tt_1p20V_25C` and `ss_1p08V_125C` written as Liberty; OpenSTA reads each library, Yosys maps a
4-bit counter onto it, OpenSTA times the netlist and writes and re-reads SDF (no warning allowed);
the divide-by-4 (rppd latch, tt) in OpenSTA with the project's SPEF against ngspice (10 %); the
fitted model of `scl_buf_r` and `scl_mux2_r` played back (5 %); the kit reference on
`sg13g2_inv_1 nand2_1 xor2_1 mux2_1 dfrbp_1` (every table's median within 25 %); and the planted
faults (all caught, baseline passing). Any failure exits non-zero after the summary.

## Benchmarks

    build/bench_sweep 100

One 100-point session against 100 separate ngspice processes on an SCL pair; last line
`RESULT overhead=<session wall / ngspice analysis time> speedup=<separate / session>`.
