#pragma once
// The project's defaults in one place: corners, grids, the bisection resolution, settle times, the
// acceptance bounds of `ebcml check`, the ngspice timepoint bound and progress interval, the limits on what a
// user may ask for, and physical constants. Option structs and
// commands take their defaults from here; a command-line option may still override them. It sits at
// the top of src/ because every stage reads it and none owns it.
#include <string>
#include <vector>

namespace ebcml::defaults {

// Corners (corners.yaml). The reference corner of every command.
inline const std::string kCorner = "tt_1p20V_25C";
// The typical process over temperature: the noise-margin sweeps (`ebcml nm`, `ebcml static-levels`).
inline const std::vector<std::string> kNmCorners = {"tt_1p20V_25C", "tt_1p20V_m40C", "tt_1p20V_125C"};
// The corners the kit ships Liberty for (typ/slow/fast): `ebcml divider`.
inline const std::vector<std::string> kTtSsFfCorners = {"tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"};

// Index grids of our libraries (`ebcml liberty`, chr::LibraryGrids), per cell family (issue 11 item 3):
// every slew and load a design of the family can present lies inside the index, and what lies outside
// is a max_transition / max_capacitance violation (liberty/limits.h), never a silent extrapolation.
// SCL (VDD): loads up to 520 fF per side, over 8 x the family's largest input pin (scl_dff_p CK, ~63 fF
// with its two gates); transitions up to 2400 ps, the largest output transition at that load (PMOS
// loads at ss_1p08V_125C: ~2.0 ns at small input slews, ~2.3 ns at 2.5 ns ones; measured on
// scl_buf_p/scl_dff_p, `ebcml liberty --transitions-ps 5 ... 2560 --loads-ff 0 ... 600`). Roughly
// geometric (x2) steps: delay and transition are near-linear in load and smooth in slew, and the
// midpoint interpolation error of every arc is measured (char/arc_error_bound.h). 1800 ps: a slow clock
// reaches a flip-flop's switching threshold early, and its CK->Q falls steeply there (scl_dff_r at tt:
// 6.6 % between 1280 and 2400 ps alone).
inline const std::vector<double> kTransitions_ps = {5, 10, 20, 40, 80, 160, 320, 640, 1280, 1800, 2400};
inline const std::vector<double> kLoads_ff = {0, 10, 25, 50, 100, 200, 350, 520};
// Setup/hold (clock and data transitions): up to 600 ps, the slews the divider's and the counter's
// D and CK nets carry with margin (a slower net is a max_transition violation on D / CK).
inline const std::vector<double> kConstraint_ps = {10, 50, 200, 600};
inline constexpr double kConstraintLoad_ff = 30;
// The npn13G2 CML family (VCC): inputs of ~2-8 fF, loads up to 60 fF (8 x cml_latch D's 7.3 fF),
// output transitions up to ~60 ps there (R_C = 0.25 kOhm; cml_latch_p at ss: 54 ps at 60 fF, 64 ps
// with a 100 ps input), so transitions up to 65 ps.
inline const std::vector<double> kCmlTransitions_ps = {3, 6, 10, 16, 25, 40, 65};
inline const std::vector<double> kCmlLoads_ff = {0, 5, 10, 20, 40, 60};
inline const std::vector<double> kCmlConstraint_ps = {5, 20, 65};
// The CI sample (`ebcml check`, 2 cores): the same ranges on 4 x 4 points, so that the libraries CI
// checks still span every slew and load of the designs while costing less than one full grid.
inline const std::vector<double> kCiTransitions_ps = {5, 40, 320, 2400};
inline const std::vector<double> kCiLoads_ff = {0, 50, 200, 520};
inline const std::vector<double> kCiConstraint_ps = {10, 100, 600};

// The delay fit's grid (`ebcml fit`, fit::fit_axes): swings the family's nominal +- kFitSwingStep_V;
// loads per side up to the Liberty load grid's top (kLoads_ff, 120 fF), so that the calculator
// answers across a library's loads; the MUX's up to 200 fF, since the latch model reads it at
// CL + C_input (eq. 6.14: 25-33 fF over the corners).
inline constexpr double kFitSwingStep_V = 0.1;
inline const std::vector<double> kFitLoads_ff = {0, 5, 15, 40, 120};
inline constexpr double kFitMuxTopLoad_ff = 200;
// `ebcml playback`'s loads when --cl is not given: two values off the fit's grid.
inline const std::vector<double> kPlaybackLoads_ff = {3, 25};

// Transient step of the delay decks as a fraction of the delay (decks/delay_tran_point.control:
// ts = tau0 / kstep). A fifteenth resolves a cell's smooth edge (the fit); the played-back delay
// element passes the 1 ps input step through unsmoothed, read to half a step: 1/200 keeps that under
// 0.3 %. The fit's stated bound adds the spread of its worst unseen point read at all three steps
// (fit/fit_run.cpp): the same point reads -2.445 / -2.435 / -2.421 % at tau/15, /200, /400 on
// scl_buf_r (the former GAPS.md row G21), so a bound read at one step is not resolved below that spread.
inline constexpr double kDelayStepFit = 15.0;
inline constexpr double kDelayStepPlayback = 200.0;
inline constexpr double kDelayStepFine = 400.0;

// npn13G2 delay decks (`ebcml fit cml_latch_*`): the largest transient step, in input edges. With
// self-heating (VBIC rth) at 100-150 C, ngspice's Newton on the first step into a 1 ps clock edge
// that follows a long flat stretch (steps up to tper/100) sometimes reaches a NaN; ngspice clears a
// NaN of the thermal node only once per process (the op's "temperature limiting function received
// NaN" uses it) and every smaller retry fails to "timestep too small". Measured on cml_latch_r at
// ss_1p08V_125C (Iss 2.07 mA, 0.6 V, 100 fF) over 15 clock periods 1.1-6.7 ns: 7/15 runs failed at
// the default step, 9/15 at a 10 ps limit, 5/15 at 3 ps, 0/15 at 2 ps and at 1 ps; 0/15 with
// self-heating off, 0/15 at 25 and 75 C. One edge keeps the Newton start within reach at every
// edge.
// Applied as min(ts, this) (fit/delay_sweep.cpp): a bare tmax above the pass's own step ts would
// loosen ngspice's default limit (ts) in the fine pass; it did (cml_latch_r tt worst 3.14 -> 4.06 %).
inline constexpr double kNpnTranMaxStepEdges = 1.0;

// Hold check of a latch before its delay fit (fit/latch_hold.h): CK high for kLatchHoldLoad_s loads
// the state (CK -> Q is 10-60 ps over the npn grid), then kLatchHoldTime_s of hold against the
// opposite D: some 10 of the longest fit windows (tper up to ~0.5 ns at Iss 10 %).
inline constexpr double kLatchHoldLoad_s = 0.5e-9;
inline constexpr double kLatchHoldTime_s = 5e-9;

// Bisection resolution of setup/hold: stop when the pass and fail ends are this close.
inline constexpr double kResolution_ps = 0.5;
// Largest time step of our cells' setup/hold runs (half the faster transition, within 1 ps and this).
// Found by the independent check (`ebcml xcheck`, issue 21): scl_dff_r's 10 % setup at tt, 200 / 200
// ps, read 167.187 / 168.493 / 168.929 / 168.929 ps at 20 / 10 / 5 / 2.5 ps steps (the 20 ps of
// every other run moved it 1.7 ps; the step check on scl_dlatch_r alone had seen 0.22 ps); at ss,
// 100 / 100 ps, 182.745 ps at 20 ps against the check's 183.75.
inline constexpr double kConstraintMaxStep_ps = 5.0;
// The accuracy our libraries state for constraint values (header "accurate to +-A ps"): it must exceed
// the widest final bracket plus the half-time-step change (checked when a library is assembled).
inline constexpr double kConstraintAccuracy_ps = 2.0;

// Stages of the two-phase chain that measures a latch's min_pulse_width (char/latch_chain.h): the
// margin each stage hands on converges on the chain's steady one within a few stages (measured, tt
// scl_dlatch_p: at the 10 % boundary stage 6 crosses within 1 ps of stage 10).
inline constexpr int kLatchChainStages = 6;

// Most clock cycles of a design run (`ebcml design --cycles`, and the whole output sequence of a
// design without data inputs, design/output_period.h): lfsr8's 255 cycles take ~75 s per ngspice trial.
inline constexpr int kMaxDesignCycles = 1000;
// Fewest clock cycles of `ebcml design --cycles`: a counter or shift register of a few bits shows each
// of its paths within 16 (the check runs 16).
inline constexpr int kMinDesignCycles = 16;

// Off-grid points per table at which the CI sample measures each arc's interpolation error (the full
// run measures every midpoint; char/arc_error_bound.h).
inline constexpr int kCiErrorPoints = 4;
// The interpolation error in % is relative to the ngspice value, or to the table's intrinsic value
// (its smallest transition and load) where the value is smaller: a delay that crosses zero at a slow
// input (a clock's threshold reached before its 50 % point) has no relative error of its own.

// Settle times: an output must settle within settle_s + settle_ohm x C after its input ramp ends;
// sequential decks wait settle_s + seq_settle_ohm x C after each event.
struct SettleTimes {
  double settle_s, settle_ohm, seq_settle_ohm;
};
// chr::CharOptions' own values, which the kit's CMOS cells (`ebcml kitref`) run with.
inline constexpr SettleTimes kCmosSettle = {0.3e-9, 40e3, 20e3};
// Our current-mode library (chr::library_run_options replaces the above by these). The decks fail a
// point whose output still moves by 1 % of its swing over the last quarter of its settle time: that
// needs ~7.5 time constants. SCL outputs settle through R_D = Vswing/(2 Iss) ~ 1.5 kOhm (eq. 7.15)
// with ~100 ps at no load (measured on scl_dlatch_r D->Q: 1.04 % left at 0.6 ns); 1 ns + 15 kOhm x C
// covers R_D up to 2 kOhm (npn latch: R_C = 0.25 kOhm).
inline constexpr SettleTimes kCurrentModeSettle = {1.0e-9, 15e3, 15e3};

// Acceptance bounds (issues 4, 6, 7; MISSION.md). The delay fit: worst held-out error in region M;
// its playback in ngspice on unseen points is held to the same bound.
inline constexpr double kFitBoundPct = 5.0;
inline constexpr double kPlaybackBoundPct = kFitBoundPct;
inline constexpr double kKitrefMedianBoundPct = 25.0;           // plain kit netlists (MISSION.md)
inline constexpr double kKitrefExtractedMedianBoundPct = 10.0;  // extracted netlists (MISSION.md)
inline constexpr double kDividerBoundPct = 10.0;
// OpenSTA report_power against ngspice's average supply power of the same netlist (issue 11 item 4):
// the divider's and every synthesized design's.
inline constexpr double kPowerBoundPct = 10.0;
// A synthesized design against ngspice: worst path and fmax (issue 12); its power is kPowerBoundPct.
inline constexpr double kDesignBoundPct = 10.0;
// The count fields of `ebcml check`: none may be non-zero (a row of GAPS.md may hold one).
inline constexpr double kMaxFaultsMissed = 0;
inline constexpr double kMaxStaWarnings = 0;
inline constexpr double kMaxContentErrors = 0;
// A kit cell of the sample that fails leaves the kit reference's medians: it fails the check instead.
inline constexpr double kMaxKitrefFailedCells = 0;
// Design corner runs whose transistor-level function differs from the RTL, and pins OpenSTA finds
// outside a Liberty's max_transition / max_capacitance (`ebcml check`, `ebcml design`).
inline constexpr double kMaxDesignFunctionFails = 0;
inline constexpr double kMaxDesignLimitViolations = 0;
// The flag faults_baseline_pass (1: the fault-free baseline passes every tolerance) must be set.
inline constexpr double kFaultsBaselinePass = 1;
// `ebcml check`'s wall time: MISSION.md has CI end within 60 minutes, and the check is one part of
// CI, so the check alone must end within them (the build and unit tests come on top: GAPS.md G26).
inline constexpr double kCheckBudget_s = 3600;
// Liberty entries outside their tolerance in the independent check (`ebcml xcheck`, in `ebcml check`).
inline constexpr double kMaxXcheckMismatches = 0;

// The independent check's tolerances (`ebcml xcheck`, xcheck/tolerance.h): an entry is a mismatch when
// |library - check| exceeds the larger of the relative and the absolute part. Issue 21's decks written
// from scratch reached 0.1 % on delay, transition and CK->Q, 1 ps on setup/hold, 1 % on
// min_pulse_width, 0.01 % on internal_power and 1.3 % on pin capacitance; each tolerance lies above
// that and far below what a x2, a swapped edge or a min written for a max moves (x2: 100 %; flip-flop
// CK capacitance rise/fall 61.3 / 52.3 fF: 17 %; its min_pulse_width high/low 124 / 159 ps; its setup
// pass-fail / pushout 52 / 167 ps at the middle point). The absolute parts cover values near zero:
// 0.5 ps (a delay step ~ 1/40 of the fastest edge), 1 ps (the constraints' bisection to 0.25 ps plus
// the two decks' different time steps), 1 fJ (1 ps of a cell's ~1 mW static power).
inline constexpr double kXcheckDelayPct = 1.0, kXcheckDelayPs = 0.5;
inline constexpr double kXcheckConstraintPs = 1.0;
inline constexpr double kXcheckPulseWidthPct = 1.0, kXcheckPulseWidthPs = 1.0;
inline constexpr double kXcheckPowerPct = 3.0, kXcheckEnergyFj = 1.0;
inline constexpr double kXcheckLeakagePct = 1.0;
inline constexpr double kXcheckCapacitancePct = 3.0;
inline constexpr double kXcheckBiasPct = 1.0;
// A limit (max_transition, max_capacitance) is an index value printed with 6 digits: equal to it.
inline constexpr double kXcheckLimitPct = 1e-3;
// The check's decks: the full ramp of the edges that set a state up before the edge under test (fast
// against every cell's ~100 ps response, slow enough for a 0.25 ps step), and the unit of its
// bisections (constraints, pulse widths), which is their final bracket: a quarter of the 0.5 ps the
// library's own bisection stops at, so that the check's half bracket stays an eighth of its 1 ps.
inline constexpr double kXcheckFastEdge_s = 20e-12;
inline constexpr double kXcheckBisectionUnit_s = 0.125e-12;

// The timepoint bound of every ngspice transient (decks/tran_bound.control, spice/tran_bound.h): at
// most kTranPointsPerMaxStep x tstop / tmax accepted timepoints (tmax as ngspice takes it: the given
// one, else min(tstep, tstop / 50)). ngspice's smallest step is 1e-11 x tmax, fixed in its code, so a
// step that collapses above it runs on without end; only a count stops it. Measured over 21309
// transients (liberty of scl_buf_r, scl_dff_r, cml_latch_r; kitref of sg13g2_dfrbp_1; design div4;
// all at tt): timepoints / (tstop / tmax) is 1.0 to 1.26 but for the two-phase latch chain of
// scl_dlatch_r, whose short probes (tstop = 80 tmax) take up to 4.35 with their clock edges' steps. 20
// is 4.6 times the worst: a deck that needs more has a collapsing step, and stops at 20 times the work
// of a sound one.
inline constexpr double kTranPointsPerMaxStep = 20;
// `stop after N` takes digits only, and ngspice prints 1e6 and more with an exponent (`1E+06`),
// which it then refuses and runs unbounded: N stays below 1e6.
inline constexpr int kMaxTranPoints = 999999;
// A bisection inside one ngspice session (setup/hold, pulse width, the divider's hand-off) halves its
// bracket once per transient; the point fails after this many transients in the session. Two searches
// from brackets 2^28 resolutions wide take 58; a bracket that stops narrowing (ngspice prints the
// midpoint with 6 digits: 1000.005 ps as 1000) would otherwise loop for ever.
inline constexpr int kMaxBisectionTransients = 60;

// While one run is waited on, a progress line every this many seconds: often on a terminal, rarely
// in a log (CI) so that a long run does not fill it.
inline constexpr double kProgressEveryTty_s = 30.0;
inline constexpr double kProgressEveryLog_s = 300.0;

// Most values in one index of an NLDM or constraint table (--transitions-ps, --loads-ff,
// --constraint-ps, and grids read from a Liberty file). Liberty libraries use 5 to 8 (the kit's
// sg13g2 tables are 7 x 7, ours 5 x 5); a sweep deck holds one point per grid cell, so its size and
// ngspice's memory grow with the product: a 1000 x 1000 grid built a 222 MB deck and an ngspice
// past 2 GB. 16 x 16 = 256 points per arc is over 5 times a usual table and stays small.
inline constexpr int kMaxIndexValues = 16;

// The largest magnitude of a number that a user or a file gives (every option, --set, corners.yaml,
// cells/cells.yaml, a Liberty table, an index grid), per unit; inf and nan are refused everywhere
// (util/number_check.h). Each lies a thousand times or more above the largest value the project
// uses, so only a typo, an overflow or an absurd value (1e300) is refused, never a study; what is
// built on a number (ps x 1e-12, a deck's stop time, a step count) then stays in range.
struct Magnitude {
  double max_abs;
  const char* unit;  // as printed after the limit; "" for a pure number
};
// 1 us: our slowest index point is 2400 ps, the kit's Liberty tops at a few ns, a design cycle is ns.
inline constexpr Magnitude kTime_ps = {1e6, "ps"};
inline constexpr Magnitude kTime_s = {1e-6, "s"};
// 1 nF: our loads reach 520 fF per side, the fit's 200 fF.
inline constexpr Magnitude kCap_fF = {1e6, "fF"};
inline constexpr Magnitude kCap_F = {1e-9, "F"};
// 10 V: supplies of 1.2 V (VDD) and 2.5 V (VCC), swings up to 0.6 V; the kit's highest-rated device
// (the 3.3 V I/O MOS) lies under it.
inline constexpr Magnitude kVoltage_V = {10, "V"};
inline constexpr Magnitude kVoltage_mV = {1e4, "mV"};
// 1 A: tail currents of tens of uA (SCL) to a few mA (npn13G2 near its peak f_T).
inline constexpr Magnitude kCurrent_A = {1, "A"};
// 1 GOhm: the time-step rule's resistance (--step-ohm) is 2 kOhm.
inline constexpr Magnitude kResistance_ohm = {1e9, "Ohm"};
// 1 cm: a wire of the timing spec (spec/timing.yaml) is tens of um.
inline constexpr Magnitude kLength_um = {1e4, "um"};
// 1000 C: above anything a model card holds; corners are then held to -40..125 C (kit/corner.h).
inline constexpr Magnitude kTemperature_C = {1e3, "C"};
// 1000: a gain (A_V 1.2-3) or a fraction (the constraint step, 0.5).
inline constexpr Magnitude kRatio = {1e3, ""};
// A --set value whose unit only the template knows, in SI units: 1e12 (1 TOhm, an open resistor),
// far above any time, capacitance, voltage or current a deck holds.
inline constexpr Magnitude kDeckValue = {1e12, "(SI units)"};
// A number of a Liberty table or pin, in the library's own units (1ns or 1ps, 1pF or 1fF): the kit's
// largest is 30000 (an I/O cell's load index), so 1e6 in any of them.
inline constexpr Magnitude kLibertyValue = {1e6, "(library units)"};
// A leakage power of a Liberty file in its leakage_power_unit: an npn13G2 CML latch burns 6.8 mW,
// 6.8e6 in 1nW; 1e12 is 1 W in 1pW, above any cell's static power in any unit Liberty allows.
inline constexpr Magnitude kLibertyPower = {1e12, "(library power units)"};

// k/q (CODATA 2018, exact k and q): the thermal voltage V_T = kT/q.
inline constexpr double kBoltzmannOverCharge_VperK = 8.617333262e-5;

}  // namespace ebcml::defaults
