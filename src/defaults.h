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
// The corner the cells are sized at (their netlists' defaults, `ebcml size`): the latch model reads
// the scl_mux2 designed there (chr::LibertyRunOptions::design_corner).
inline const std::string kSizingCorner = kCorner;
// The typical process over temperature: the noise-margin sweeps (`ebcml nm`, `ebcml static-levels`).
inline const std::vector<std::string> kNmCorners = {"tt_1p20V_25C", "tt_1p20V_m40C", "tt_1p20V_125C"};
// The corners the kit ships Liberty for (typ/slow/fast): `ebcml divider`.
inline const std::vector<std::string> kTtSsFfCorners = {"tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"};

// Index grids of our libraries (`ebcml liberty`, chr::LibraryGrids). Transitions: our cells' own
// output transitions run from ~15 ps (npn latch, no load) to ~300 ps (SCL at 120 fF); loads: one SCL
// input is ~25-50 fF per side (eq. 6.13 and measured), so 0..120 fF covers fanouts up to ~3-4.
inline const std::vector<double> kTransitions_ps = {5, 20, 60, 150, 300};
inline const std::vector<double> kLoads_ff = {0, 10, 30, 60, 120};
inline const std::vector<double> kConstraint_ps = {10, 60, 200};  // clock and data transitions
inline constexpr double kConstraintLoad_ff = 30;

// The delay fit's grid (`ebcml fit`, fit::fit_axes): swings the family's nominal +- kFitSwingStep_V;
// loads per side up to the Liberty load grid's top (kLoads_ff, 120 fF), so that the calculator
// answers across a library's loads; the MUX's up to 200 fF, since the latch model reads it at
// CL + C_input (eq. 6.14: 25-33 fF over the corners).
inline constexpr double kFitSwingStep_V = 0.1;
inline const std::vector<double> kFitLoads_ff = {0, 5, 15, 40, 120};
inline constexpr double kFitMuxTopLoad_ff = 200;
// `ebcml playback`'s loads when --cl is not given: two values off the fit's grid.
inline const std::vector<double> kPlaybackLoads_ff = {3, 25};

// Bisection resolution of setup/hold: stop when the pass and fail ends are this close.
inline constexpr double kResolution_ps = 0.5;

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
// A synthesized design against ngspice: worst path, fmax and report_power (issue 12).
inline constexpr double kDesignBoundPct = 10.0;
// The count fields of `ebcml check`: none may be non-zero (a row of GAPS.md may hold one, e.g.
// content_errors while issue 11 is open).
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
