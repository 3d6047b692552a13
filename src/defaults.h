#pragma once
// The project's defaults in one place: corners, grids, the bisection resolution, settle times, the
// acceptance bounds of `ebcml check`, the ngspice timeout and progress interval, the limits on what a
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
// OpenSTA report_power against ngspice's average supply power of the same netlist (issue 11 item 4).
inline constexpr double kPowerBoundPct = 10.0;
// A synthesized design against ngspice: worst path, fmax and report_power (issue 12).
inline constexpr double kDesignBoundPct = 10.0;
// The count fields of `ebcml check`: none may be non-zero (a row of GAPS.md may hold one).
inline constexpr double kMaxFaultsMissed = 0;
inline constexpr double kMaxStaWarnings = 0;
inline constexpr double kMaxContentErrors = 0;

// Wall-clock limit of one ngspice process (spice::RunOptions; --timeout overrides it). The longest
// sessions of `ebcml liberty` (a flip-flop's constraint bisection at ss) take a few minutes; 900 s
// leaves room for a loaded machine and still ends a hopeless deck.
inline constexpr double kNgspiceTimeout_s = 900.0;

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

// k/q (CODATA 2018, exact k and q): the thermal voltage V_T = kT/q.
inline constexpr double kBoltzmannOverCharge_VperK = 8.617333262e-5;

}  // namespace ebcml::defaults
