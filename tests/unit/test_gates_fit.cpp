// Gates of the fit, its playback and predict, the planted faults, the divider's period checks and
// the kit reference (issue 20, tests/gates.md): a value one resolution step past each limit, on each
// side it has, fails through the function the flow calls; one at the limit or a step inside passes.
// Bounds come from src/defaults.h or the header constant the code reads, never a copy of the value.
#include <cstdlib>
#include <map>
#include <regex>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "cells/catalog.h"
#include "char/kit_reference.h"
#include "defaults.h"
#include "divider/spice_divider.h"
#include "faults/fault_report.h"
#include "fit/delay_calculator.h"
#include "fit/fit_run.h"
#include "fit/playback.h"
#include "spice/engine.h"
#include "spice/runner.h"
#include "study/fault_check.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;
using test::error_of;

namespace {

constexpr double kStepPct = 0.01;  // resolution step of a % gate
constexpr double kStepPs = 0.01;   // of a ps gate

// ---- fit ----

// One fitted form whose worst unseen region-M error is worst_pct.
fit::CalculatorChoice choice_at(double worst_pct) {
  fit::FormResult f;
  f.ok = true;
  f.held_m.worst_pct = worst_pct;
  return fit::choose_calculator({f});
}

}  // namespace

TEST(GateFit, UnseenMWorstJustPast) {
  const auto c = choice_at(fit::kBoundPct + kStepPct);
  EXPECT_EQ(c.index, 0);  // still the calculator (the best there is), but it misses the bound
  EXPECT_FALSE(c.meets_bound);
}

TEST(GateFit, UnseenMWorstJustInside) {
  EXPECT_TRUE(choice_at(fit::kBoundPct).meets_bound);
  EXPECT_TRUE(choice_at(fit::kBoundPct - kStepPct).meets_bound);
}

// ---- playback ----

namespace {

fit::PlaybackResult playback_at(double worst_pct, double stated_bound_pct) {
  fit::PlaybackResult r;
  r.bound_pct = stated_bound_pct;
  r.worst_pct = worst_pct;
  return r;
}

// A bound as fit_cell states one (FitResult::bound_pct: its unseen worst plus the step spread).
constexpr double kStatedBoundPct = 3.63;

std::string element_error(double element_over_model) {
  const double model_s = 40e-12;
  return error_of([&] { fit::check_element_delay("/w/delay_model.sp", model_s * element_over_model, model_s, 1e-4); });
}

}  // namespace

TEST(GatePlayback, StatedBoundJustPast) {
  EXPECT_FALSE(fit::within_stated_bound(playback_at(kStatedBoundPct + kStepPct, kStatedBoundPct)));
}

TEST(GatePlayback, StatedBoundJustInside) {
  EXPECT_TRUE(fit::within_stated_bound(playback_at(kStatedBoundPct, kStatedBoundPct)));
  EXPECT_TRUE(fit::within_stated_bound(playback_at(kStatedBoundPct - kStepPct, kStatedBoundPct)));
}

TEST(GatePlayback, ElementDelayJustPast) {
  const double past = fit::kElementAgreeRel + kStepPct / 100;
  for (double r : {1 + past, 1 - past}) {
    const std::string e = element_error(r);
    EXPECT_EQ(e.rfind("E1814 /w/delay_model.sp: played-back delay", 0), 0u) << r << ": " << e;
  }
}

TEST(GatePlayback, ElementDelayJustInside) {
  const double inside = fit::kElementAgreeRel - kStepPct / 100;
  EXPECT_EQ(element_error(1 + inside), "");
  EXPECT_EQ(element_error(1 - inside), "");
}

// ---- predict: the ranges the calculator answers ----

namespace {

const cells::Cell& scl_buf() {
  static const auto cat = cells::load_catalog(cells::default_catalog_path());
  return cat.cell("scl_buf_r");
}

std::string axes_error(double vswing_v, double cl_f) {
  return error_of([&] { fit::check_fitted_axes(scl_buf(), {100e-6, vswing_v, cl_f}); });
}

// Limits as the sizer gives them at a swing (I_LOW, I_HIGH); the range is I_LOW .. iss_top_a(I_HIGH).
constexpr double kILow_a = 20e-6, kIHigh_a = 80e-6;
constexpr double kStepUa = 0.01;  // of an Iss gate, uA
constexpr double kStepV = 0.001;  // of a swing gate, V
constexpr double kStepFf = 0.01;  // of a load gate, fF

std::string iss_error(double iss_a) {
  return error_of([&] { fit::check_fitted_iss(scl_buf(), iss_a, scl_buf().family.vswing_v, kILow_a, kIHigh_a); });
}

bool refused(const std::string& e, const std::string& what) {
  return e.rfind("E1804 " + scl_buf().netlist + ": " + what + " = ", 0) == 0 &&
         e.find("outside the fitted range") != std::string::npos && e.find('\n') == std::string::npos;
}

}  // namespace

TEST(GatePredict, VswingJustPast) {
  const auto ax = fit::fit_axes(scl_buf());
  for (double v : {ax.swings.front() - kStepV, ax.swings.back() + kStepV})
    EXPECT_TRUE(refused(axes_error(v, ax.cls.back()), "Vswing")) << axes_error(v, ax.cls.back());
}

TEST(GatePredict, VswingJustInside) {
  const auto ax = fit::fit_axes(scl_buf());
  EXPECT_EQ(axes_error(ax.swings.front(), ax.cls.back()), "");
  EXPECT_EQ(axes_error(ax.swings.back(), ax.cls.back()), "");
}

TEST(GatePredict, ClJustPast) {
  const auto ax = fit::fit_axes(scl_buf());
  const double v = scl_buf().family.vswing_v;
  EXPECT_TRUE(refused(axes_error(v, ax.cls.front() - kStepFf * 1e-15), "CL"));
  EXPECT_TRUE(refused(axes_error(v, ax.cls.back() + kStepFf * 1e-15), "CL"));
}

TEST(GatePredict, ClJustInside) {
  const auto ax = fit::fit_axes(scl_buf());
  const double v = scl_buf().family.vswing_v;
  EXPECT_EQ(axes_error(v, ax.cls.front()), "");
  EXPECT_EQ(axes_error(v, ax.cls.back()), "");
}

TEST(GatePredict, IssJustPast) {
  for (double iss : {kILow_a - kStepUa * 1e-6, fit::iss_top_a(kIHigh_a) + kStepUa * 1e-6})
    EXPECT_TRUE(refused(iss_error(iss), "Iss")) << iss_error(iss);
}

TEST(GatePredict, IssJustInside) {
  EXPECT_EQ(iss_error(kILow_a), "");
  EXPECT_EQ(iss_error(fit::iss_top_a(kIHigh_a)), "");
}

// ---- planted faults: the verdict of one row, of the baseline, of the run ----

namespace {

faults::FaultRow row(faults::Quantity q, double expected, double measured, double tolerance) {
  faults::FaultRow r;
  r.quantity = q;
  r.expected = expected;
  r.measured = measured;
  r.tolerance = tolerance;
  return r;
}

// A relative row whose deviation is `dev` (a fraction) on each side of the measured value.
bool outside_rel(faults::Quantity q, double dev, double tol, double sign) {
  const double measured = 50e-12;
  return row(q, measured * (1 + sign * dev), measured, tol).outside();
}

// A delay tolerance as fault_run sets it: kTolFactor x a measured repeatability (0.4 %).
const double kDelayTolRel = faults::kTolFactor * 0.004;
// A constraint tolerance: kTolFactor x the widest bracket (0.5 ps).
const double kConstraintTol_s = faults::kTolFactor * defaults::kResolution_ps * 1e-12;

}  // namespace

TEST(GateFaults, DelayJustPast) {
  for (double sign : {1.0, -1.0})
    EXPECT_TRUE(outside_rel(faults::Quantity::Delay, kDelayTolRel + kStepPct / 100, kDelayTolRel, sign)) << sign;
}

TEST(GateFaults, DelayJustInside) {
  for (double sign : {1.0, -1.0})
    EXPECT_FALSE(outside_rel(faults::Quantity::Delay, kDelayTolRel - kStepPct / 100, kDelayTolRel, sign)) << sign;
}

TEST(GateFaults, FitDelayJustPast) {
  const double tol = faults::FaultReport{}.fit_bound_rel;
  EXPECT_DOUBLE_EQ(tol, defaults::kFitBoundPct / 100);
  for (double sign : {1.0, -1.0})
    EXPECT_TRUE(outside_rel(faults::Quantity::FitDelay, tol + kStepPct / 100, tol, sign)) << sign;
}

TEST(GateFaults, FitDelayJustInside) {
  const double tol = faults::FaultReport{}.fit_bound_rel;
  for (double sign : {1.0, -1.0})
    EXPECT_FALSE(outside_rel(faults::Quantity::FitDelay, tol - kStepPct / 100, tol, sign)) << sign;
}

TEST(GateFaults, ConstraintJustPast) {
  const double m = 30e-12, past = kConstraintTol_s + kStepPs * 1e-12;
  EXPECT_TRUE(row(faults::Quantity::Constraint, m + past, m, kConstraintTol_s).outside());
  EXPECT_TRUE(row(faults::Quantity::Constraint, m - past, m, kConstraintTol_s).outside());
}

TEST(GateFaults, ConstraintJustInside) {
  const double m = 30e-12, inside = kConstraintTol_s - kStepPs * 1e-12;
  EXPECT_FALSE(row(faults::Quantity::Constraint, m + inside, m, kConstraintTol_s).outside());
  EXPECT_FALSE(row(faults::Quantity::Constraint, m - inside, m, kConstraintTol_s).outside());
}

// Directions: +1 rises, -1 falls, 0 either (faults/arc_probe.h); the tolerance is 0.
TEST(GateFaults, DirectionJustPast) {
  EXPECT_TRUE(row(faults::Quantity::Direction, 1, 0, 0).outside());
  EXPECT_TRUE(row(faults::Quantity::Direction, -1, 0, 0).outside());
}

TEST(GateFaults, DirectionJustInside) {
  EXPECT_FALSE(row(faults::Quantity::Direction, 1, 1, 0).outside());
  EXPECT_FALSE(row(faults::Quantity::Direction, -1, -1, 0).outside());
}

namespace {

// A report with two baseline rows, the second `dev` from its value, and one planted fault caught.
faults::FaultReport report_with(double second_dev_rel, bool fault_caught) {
  faults::FaultReport r;
  r.baseline = {row(faults::Quantity::Delay, 50e-12, 50e-12, kDelayTolRel),
                row(faults::Quantity::Delay, 50e-12 * (1 + second_dev_rel), 50e-12, kDelayTolRel)};
  r.faults = {row(faults::Quantity::Delay, fault_caught ? 100e-12 : 50e-12, 50e-12, kDelayTolRel)};
  return r;
}

}  // namespace

TEST(GateFaults, BaselineJustPast) {
  EXPECT_FALSE(report_with(kDelayTolRel + kStepPct / 100, true).baseline_passes());  // one row outside
  EXPECT_FALSE(faults::FaultReport{}.baseline_passes());                           // no row: nothing shown
}

TEST(GateFaults, BaselineJustInside) {
  EXPECT_TRUE(report_with(kDelayTolRel - kStepPct / 100, true).baseline_passes());
}

TEST(GateFaults, MissedJustPast) {
  const auto r = report_with(0, false);
  ASSERT_EQ(r.missed(), static_cast<int>(defaults::kMaxFaultsMissed) + 1);
  EXPECT_EQ(error_of([&] { study::judge_faults(r, "tt_1p20V_25C"); }),
            "E3605 faults at tt_1p20V_25C: 0 of 1 caught, baseline passes");
}

TEST(GateFaults, MissedJustInside) {
  const auto r = report_with(0, true);
  ASSERT_EQ(r.missed(), static_cast<int>(defaults::kMaxFaultsMissed));
  EXPECT_EQ(error_of([&] { study::judge_faults(r, "tt_1p20V_25C"); }), "");
}

// ---- the divider: what C++ judges of the fmax session, a path delay, a power ----

namespace {

spice::SweepPoint fmax_point(double ok_hi, double ok_lo, double bracket_rel) {
  spice::SweepPoint p;
  p.ok = true;
  const double t_pass = 200e-12;
  p.values = {{"ebc_ok_hi", ok_hi},  {"ebc_ok_lo", ok_lo}, {"ebc_t_pass", t_pass},
              {"ebc_t_fail", t_pass * (1 - bracket_rel)}, {"ebc_amp_v", 0.3}, {"ebc_ntran", 12}};
  return p;
}

std::string fmax_error(const spice::SweepPoint& p) {
  return error_of([&] { divider::fmax_result(p, "/w/divider.sp [fmax]", 1e-9, 100e-12, {}); });
}

const double kFmaxRelRes = divider::FmaxCheck{}.rel_resolution;

}  // namespace

TEST(GateDivider, FmaxBracketJustPast) {
  const std::string e = fmax_error(fmax_point(1, 0, kFmaxRelRes + kStepPct / 100));
  EXPECT_EQ(e.rfind("E3213 /w/divider.sp [fmax]: bisection stopped", 0), 0u) << e;
}

TEST(GateDivider, FmaxBracketJustInside) {
  EXPECT_EQ(fmax_error(fmax_point(1, 0, kFmaxRelRes)), "");
  EXPECT_EQ(fmax_error(fmax_point(1, 0, kFmaxRelRes - kStepPct / 100)), "");
}

TEST(GateDivider, FmaxPassGuessJustPast) {
  EXPECT_EQ(fmax_error(fmax_point(0, 0, kFmaxRelRes)).rfind("E3211 /w/divider.sp [fmax]: the divider does not divide", 0), 0u);
}

TEST(GateDivider, FmaxPassGuessJustInside) { EXPECT_EQ(fmax_error(fmax_point(1, 0, kFmaxRelRes)), ""); }

TEST(GateDivider, FmaxFailGuessJustPast) {
  EXPECT_EQ(fmax_error(fmax_point(1, 1, kFmaxRelRes)).rfind("E3212 /w/divider.sp [fmax]: the divider still divides", 0), 0u);
}

TEST(GateDivider, FmaxFailGuessJustInside) { EXPECT_EQ(fmax_error(fmax_point(1, 0, kFmaxRelRes)), ""); }

namespace {

std::string path_error(double delay_s, double tper_s) {
  return error_of([&] { divider::check_path_delay(delay_s, tper_s, "/w/divider.sp [path]"); });
}

constexpr double kTper_s = 300e-12;

}  // namespace

// Strict at 0: the equal value fails.
TEST(GateDivider, PathPositiveJustPast) {
  EXPECT_EQ(path_error(0, kTper_s).rfind("E3215 /w/divider.sp [path]: path delay 0 ps is outside (0, tper", 0), 0u);
}

TEST(GateDivider, PathPositiveJustInside) { EXPECT_EQ(path_error(kStepPs * 1e-12, kTper_s), ""); }

TEST(GateDivider, PathPeriodJustPast) {
  EXPECT_EQ(path_error(kTper_s + kStepPs * 1e-12, kTper_s).rfind("E3215 ", 0), 0u);
}

TEST(GateDivider, PathPeriodJustInside) { EXPECT_EQ(path_error(kTper_s, kTper_s), ""); }

// Strict at 0 W; a step of 1 nW (the divider draws mW).
TEST(GateDivider, PowerPositiveJustPast) {
  EXPECT_EQ(error_of([] { divider::check_power(0, "/w/divider.sp [power]"); })
                .rfind("E3214 /w/divider.sp [power]: average supply power 0 W is not positive", 0),
            0u);
}

TEST(GateDivider, PowerPositiveJustInside) {
  EXPECT_EQ(error_of([] { divider::check_power(1e-9, "/w/divider.sp [power]"); }), "");
}

// ---- the divider's trial checks in ngspice (decks/divider_fmax_output.control, _phase.control) ----
// On ideal outputs (tests/cases/divider_ideal_outputs.sp): the real fmax session (divider::fmax_sweep)
// with one point per case, each point altering the outputs' timing. Times in clock periods (tper);
// step 0.001 tper. One ngspice session of two short transients per point.

namespace {

constexpr double kStepTper = 0.001;

struct Timing {
  double start = 0.25, lag = 0.5, dhalf = 0, dfull = 0;
};

// The cases, by name; their ebc_ok_hi (1: divides by 4) from one session, run once.
const std::map<std::string, Timing>& trial_cases() {
  const divider::FmaxCheck c;
  // q4's first crossing after the warm-up at 3 tper: the last of 2 ncheck + 1 crossings lands at the
  // end of the window (4 ncheck + 3) tper.
  const double start_edge = 3 - 1.5;
  static const std::map<std::string, Timing> cases = {
      {"nominal", {}},
      {"half_past_hi", {0.25, 0.5, c.half_tol + kStepTper, 0}},
      {"half_past_lo", {0.25, 0.5, -c.half_tol - kStepTper, 0}},
      {"half_inside_hi", {0.25, 0.5, c.half_tol - kStepTper, 0}},
      {"half_inside_lo", {0.25, 0.5, -c.half_tol + kStepTper, 0}},
      {"full_past_hi", {0.25, 0.5, 0, c.period_tol + kStepTper}},
      {"full_past_lo", {0.25, 0.5, 0, -c.period_tol - kStepTper}},
      {"full_inside_hi", {0.25, 0.5, 0, c.period_tol - kStepTper}},
      {"full_inside_lo", {0.25, 0.5, 0, -c.period_tol + kStepTper}},
      {"count_past", {start_edge + kStepTper, 0.5, 0, 0}},
      {"count_inside", {start_edge - kStepTper, 0.5, 0, 0}},
      {"lag_past", {0.25, 1 + kStepTper, 0, 0}},
      {"lag_inside", {0.25, 1 - kStepTper, 0, 0}},
  };
  return cases;
}

double divides_by_4(const std::string& name) {
  static const std::map<std::string, double> ok = [] {
    const divider::FmaxCheck c;
    divider::DividerNetlist d;
    for (const char* q : {"q1", "q2", "q3", "q4"}) d.wires.push_back({q, 0, 0});
    const double tper = 1e-9;
    const std::string base = deck::render_file(test::case_path("divider_ideal_outputs.sp"),
                                               {{"nwarm", std::to_string(c.nwarm)}});
    auto sp = divider::fmax_sweep("divider_ideal_outputs", base, d, tper, tper / 2, tper / 50, c);
    const size_t n = trial_cases().size();
    for (auto& col : sp.columns) col.values.assign(n, col.values.front());
    std::vector<std::string> names;
    std::vector<double> start, lag, dhalf, dfull;
    for (auto& [k, t] : trial_cases()) {
      names.push_back(k);
      start.push_back(t.start), lag.push_back(t.lag), dhalf.push_back(t.dhalf), dfull.push_back(t.dfull);
    }
    sp.columns.push_back({"start", true, start});
    sp.columns.push_back({"lag", true, lag});
    sp.columns.push_back({"dhalf", true, dhalf});
    sp.columns.push_back({"dfull", true, dfull});
    spice::RunOptions opt;
    opt.work_root = test::fresh_dir("gate-divider-trial");
    spice::Engine eng(kit::find_kit(), cache::Cache(test::fresh_dir("gate-divider-trial-cache")), opt);
    const auto r = eng.sweep(sp);
    std::map<std::string, double> out;
    for (size_t k = 0; k < n; ++k) {
      EXPECT_TRUE(r.points[k].ok) << names[k] << ": " << r.points[k].error;
      out[names[k]] = r.points[k].ok ? spice::point_value(r.points[k], "ebc_ok_hi", names[k]) : -1;
    }
    return out;
  }();
  return ok.at(name);
}

}  // namespace

TEST(GateDivider, HalfPeriodJustPast) {
  EXPECT_EQ(divides_by_4("nominal"), 1);  // the ideal Johnson outputs pass as they are
  EXPECT_EQ(divides_by_4("half_past_hi"), 0);
  EXPECT_EQ(divides_by_4("half_past_lo"), 0);
}

TEST(GateDivider, HalfPeriodJustInside) {
  EXPECT_EQ(divides_by_4("half_inside_hi"), 1);
  EXPECT_EQ(divides_by_4("half_inside_lo"), 1);
}

TEST(GateDivider, FullPeriodJustPast) {
  EXPECT_EQ(divides_by_4("full_past_hi"), 0);
  EXPECT_EQ(divides_by_4("full_past_lo"), 0);
}

TEST(GateDivider, FullPeriodJustInside) {
  EXPECT_EQ(divides_by_4("full_inside_hi"), 1);
  EXPECT_EQ(divides_by_4("full_inside_lo"), 1);
}

// 2 ncheck + 1 crossings of every output in the window: one fewer fails.
TEST(GateDivider, CrossingsJustPast) { EXPECT_EQ(divides_by_4("count_past"), 0); }

TEST(GateDivider, CrossingsJustInside) { EXPECT_EQ(divides_by_4("count_inside"), 1); }

// Strict: a lag of one tper fails; one step past it is used, as the measured lag is not exact to
// the last bit.
TEST(GateDivider, PhaseLagJustPast) { EXPECT_EQ(divides_by_4("lag_past"), 0); }

TEST(GateDivider, PhaseLagJustInside) { EXPECT_EQ(divides_by_4("lag_inside"), 1); }

// ---- the kit reference ----

TEST(GateKitref, PlainMedianJustPast) {
  EXPECT_FALSE(chr::kit_median_within(defaults::kKitrefMedianBoundPct + kStepPct, "plain"));
}

TEST(GateKitref, PlainMedianJustInside) {
  EXPECT_TRUE(chr::kit_median_within(defaults::kKitrefMedianBoundPct, "plain"));
}

TEST(GateKitref, ExtractedMedianJustPast) {
  EXPECT_FALSE(chr::kit_median_within(defaults::kKitrefExtractedMedianBoundPct + kStepPct, "extracted"));
}

TEST(GateKitref, ExtractedMedianJustInside) {
  EXPECT_TRUE(chr::kit_median_within(defaults::kKitrefExtractedMedianBoundPct, "extracted"));
}

namespace {

// One-point constraint tables, ours against the kit's, with the kit's index scaled by index_scale.
chr::TableComparison compare_one(double ours_s, double kit_s, double index_scale = 1) {
  liberty::Table o{{50e-12}, {30e-12}, {{ours_s}}};
  liberty::RefTable k{"related_pin_transition", "constrained_pin_transition",
                      {{50e-12 * index_scale}, {30e-12}, {{kit_s}}}};
  return chr::compare_table(o, k, true, "/w/kit.lib: cell c pin D setup_rising rise_constraint");
}

}  // namespace

TEST(GateKitref, ConstraintAgreeJustPast) {
  const double past = chr::kConstraintAbsAgree_s + kStepPs * 1e-12;
  EXPECT_GT(compare_one(100e-12 + past, 100e-12).median_pct, 0);
  EXPECT_GT(compare_one(100e-12 - past, 100e-12).median_pct, 0);
}

TEST(GateKitref, ConstraintAgreeJustInside) {
  const double inside = chr::kConstraintAbsAgree_s - kStepPs * 1e-12;
  EXPECT_EQ(compare_one(100e-12 + inside, 100e-12).median_pct, 0);
  EXPECT_EQ(compare_one(100e-12 - inside, 100e-12).median_pct, 0);
}

// Index values agree to kSameIndexRel; a step of 1 % of it.
TEST(GateKitref, SameIndexJustPast) {
  for (double s : {1 + 1.01 * chr::kSameIndexRel, 1 - 1.01 * chr::kSameIndexRel})
    EXPECT_EQ(error_of([&] { compare_one(100e-12, 100e-12, s); }),
              "E2255 /w/kit.lib: cell c pin D setup_rising rise_constraint: index grids differ from ours")
        << s;
}

TEST(GateKitref, SameIndexJustInside) {
  for (double s : {1 + 0.99 * chr::kSameIndexRel, 1 - 0.99 * chr::kSameIndexRel})
    EXPECT_EQ(error_of([&] { compare_one(100e-12, 100e-12, s); }), "") << s;
}

// ---- the timepoint bound's count (decks/tran_bound.control): never more than kMaxTranPoints ----
// ngspice lists the count it armed (`status`); a request of K x tstop / tmax timepoints one past the
// limit is armed at the limit, one inside it as asked.

namespace {

// The counts armed for requests of ceil(K x tstop / tmax) = `want` timepoints (tmax given: 1).
std::vector<long> armed_counts(const std::vector<long>& want) {
  std::vector<std::string> args;
  for (long n : want)
    args.push_back(fmt::format("\"1\" \"{:.10g}\" 0 \"1\"", (static_cast<double>(n) - 0.5) / defaults::kTranPointsPerMaxStep));
  return test::armed_tran_counts(args);
}

}  // namespace

TEST(GateTranBound, MaxPointsJustPast) {
  const long max = defaults::kMaxTranPoints;
  EXPECT_EQ(armed_counts({max + 1}), std::vector<long>({max}));
}

TEST(GateTranBound, MaxPointsJustInside) {
  const long max = defaults::kMaxTranPoints;
  EXPECT_EQ(armed_counts({max, max - 1}), std::vector<long>({max, max - 1}));
}
