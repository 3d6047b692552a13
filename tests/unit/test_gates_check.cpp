// Gates of `ebcml check`'s bounded RESULT fields (study/check_fields.h, judged by report::judge_fields)
// and of the verdicts of `ebcml design` and `ebcml divider` on the same fields (issue 20): each one
// step past its bound, on each side it has, fails naming the field; at its bound it passes; a GAPS.md
// row with key check:<field> turns the failure into a known gap. Every bound is read from
// src/defaults.h; the figures go through the functions the commands call.
#include <gtest/gtest.h>

#include <functional>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "defaults.h"
#include "report/gaps.h"
#include "study/check_fields.h"
#include "study/design_study.h"
#include "study/divider_study.h"
#include "test_support.h"
#include "util/text.h"

using namespace ebcml;
using report::Side;

namespace {

// The resolution steps of tests/gates.md: 1 for a count, 0.01 for % and s; a flag's step takes it
// from its passing value to its failing one.
constexpr double kCountStep = 1;
constexpr double kPctStep = 0.01;
constexpr double kSecondsStep = 0.01;

struct Gate {
  std::string field;
  double bound;
  Side side;
  double step;
  std::function<void(study::CheckFigures&, double)> set;  // puts a value into the check's figures
};

int count(double v) { return static_cast<int>(v); }

const std::vector<Gate>& check_gates() {
  using F = study::CheckFigures;
  static const std::vector<Gate> gates = {
      {"faults_missed", defaults::kMaxFaultsMissed, Side::upper, kCountStep,
       [](F& f, double v) { f.faults_missed = count(v); }},
      // the flag: 1 when the fault-free baseline passes, 0 when it does not
      {"faults_baseline_pass", defaults::kFaultsBaselinePass, Side::lower, kCountStep,
       [](F& f, double v) { f.baseline_passes = v != 0; }},
      {"kitref_median_pct", defaults::kKitrefMedianBoundPct, Side::upper, kPctStep,
       [](F& f, double v) { f.kitref_median_pct = v; }},
      {"kitref_failed_cells", defaults::kMaxKitrefFailedCells, Side::upper, kCountStep,
       [](F& f, double v) { f.kitref_failed_cells = count(v); }},
      {"playback_worst_pct", defaults::kPlaybackBoundPct, Side::upper, kPctStep,
       [](F& f, double v) { f.playback_worst_pct = v; }},
      {"sta_warnings", defaults::kMaxStaWarnings, Side::upper, kCountStep,
       [](F& f, double v) { f.sta_warnings = count(v); }},
      {"content_errors", defaults::kMaxContentErrors, Side::upper, kCountStep,
       [](F& f, double v) { f.content_errors = count(v); }},
      {"xcheck_mismatches", defaults::kMaxXcheckMismatches, Side::upper, kCountStep,
       [](F& f, double v) { f.xcheck_mismatches = count(v); }},
      {"divider_path_err_pct", defaults::kDividerBoundPct, Side::both, kPctStep,
       [](F& f, double v) { f.divider.path_err_pct = v; }},
      {"divider_fmax_err_pct", defaults::kDividerBoundPct, Side::both, kPctStep,
       [](F& f, double v) { f.divider.fmax_err_pct = v; }},
      {"divider_power_err_pct", defaults::kPowerBoundPct, Side::both, kPctStep,
       [](F& f, double v) { f.divider.power_err_pct = v; }},
      {"design_function_fails", defaults::kMaxDesignFunctionFails, Side::upper, kCountStep,
       [](F& f, double v) { f.design.function_fails = count(v); }},
      {"design_path_err_pct", defaults::kDesignBoundPct, Side::both, kPctStep,
       [](F& f, double v) { f.design.path_err_pct = v; }},
      {"design_fmax_err_pct", defaults::kDesignBoundPct, Side::both, kPctStep,
       [](F& f, double v) { f.design.fmax_err_pct = v; }},
      {"design_power_err_pct", defaults::kPowerBoundPct, Side::both, kPctStep,
       [](F& f, double v) { f.design.power_err_pct = v; }},
      {"design_dynamic_power_err_pct", defaults::kPowerBoundPct, Side::both, kPctStep,
       [](F& f, double v) { f.design.dynamic_power_err_pct = v; }},
      {"design_limit_violations", defaults::kMaxDesignLimitViolations, Side::upper, kCountStep,
       [](F& f, double v) { f.design.limit_violations = count(v); }},
      {"elapsed_s", defaults::kCheckBudget_s, Side::upper, kSecondsStep, [](F& f, double v) { f.elapsed_s = v; }},
  };
  return gates;
}

const Gate& gate(const std::string& field) {
  for (auto& g : check_gates())
    if (g.field == field) return g;
  throw std::runtime_error("no gate " + field);
}

// One step past the bound on each side the gate has.
std::vector<double> just_past(const Gate& g) {
  switch (g.side) {
    case Side::lower: return {g.bound - g.step};
    case Side::both: return {g.bound + g.step, -(g.bound + g.step)};
    case Side::upper: break;
  }
  return {g.bound + g.step};
}

// At the bound on each side the gate has.
std::vector<double> just_inside(const Gate& g) {
  if (g.side == Side::both) return {g.bound, -g.bound};
  return {g.bound};
}

// A check in which every figure passes: nothing missed, counted or in error, the baseline passing,
// no time spent.
study::CheckFigures passing_check() {
  study::CheckFigures f;
  f.baseline_passes = true;
  return f;
}

std::vector<std::string> judge(const std::vector<report::BoundedField>& fields, const std::vector<report::Gap>& gaps,
                               std::vector<std::string>* known) {
  return report::judge_fields(fields, gaps, known);
}

void expect_check_fails_just_past(const std::string& field) {
  const auto& g = gate(field);
  for (double v : just_past(g)) {
    SCOPED_TRACE(fmt::format("{}={}", field, format_double(v)));
    auto f = passing_check();
    g.set(f, v);
    std::vector<std::string> known;
    const auto fails = judge(study::check_fields(f), {}, &known);
    ASSERT_EQ(fails.size(), 1u);
    EXPECT_NE(fails[0].find(field + "=" + format_double(v) + " "), std::string::npos) << fails[0];
    EXPECT_NE(fails[0].find("no row in GAPS.md"), std::string::npos) << fails[0];
    EXPECT_TRUE(known.empty());
  }
}

void expect_check_passes_just_inside(const std::string& field) {
  const auto& g = gate(field);
  for (double v : just_inside(g)) {
    SCOPED_TRACE(fmt::format("{}={}", field, format_double(v)));
    auto f = passing_check();
    g.set(f, v);
    std::vector<std::string> known;
    const auto fields = study::check_fields(f);
    bool seen = false;  // the value reached its field (the case is not vacuous)
    for (auto& bf : fields)
      if (bf.field == field) seen = bf.value == v;
    EXPECT_TRUE(seen) << field << " does not carry " << v;
    EXPECT_TRUE(judge(fields, {}, &known).empty());
    EXPECT_TRUE(known.empty());
  }
}

std::string gaps_file(const std::string& tag, const std::string& rows) {
  const std::string dir = test::fresh_dir(tag);
  write_file_atomic(dir + "/GAPS.md", "| id | figure | bound | measured | command | issue | key |\n"
                                      "|---|---|---|---|---|---|---|\n" +
                                          rows);
  return dir + "/GAPS.md";
}

}  // namespace

// The table above holds every bounded field of the check, and nothing else.
TEST(GateCheck, EveryBoundedFieldHasAGate) {
  std::vector<std::string> fields, gates;
  for (auto& f : study::check_fields(passing_check())) fields.push_back(f.field);
  for (auto& g : check_gates()) gates.push_back(g.field);
  EXPECT_EQ(fields, gates);
}

#define GATE_CHECK_FIELD(Camel, field)                                                      \
  TEST(GateCheck, Camel##JustPast) { expect_check_fails_just_past(field); }                \
  TEST(GateCheck, Camel##JustInside) { expect_check_passes_just_inside(field); }

GATE_CHECK_FIELD(FaultsMissed, "faults_missed")
GATE_CHECK_FIELD(FaultsBaselinePass, "faults_baseline_pass")
GATE_CHECK_FIELD(KitrefMedianPct, "kitref_median_pct")
GATE_CHECK_FIELD(KitrefFailedCells, "kitref_failed_cells")
GATE_CHECK_FIELD(PlaybackWorstPct, "playback_worst_pct")
GATE_CHECK_FIELD(StaWarnings, "sta_warnings")
GATE_CHECK_FIELD(ContentErrors, "content_errors")
GATE_CHECK_FIELD(XcheckMismatches, "xcheck_mismatches")
GATE_CHECK_FIELD(DividerPathErrPct, "divider_path_err_pct")
GATE_CHECK_FIELD(DividerFmaxErrPct, "divider_fmax_err_pct")
GATE_CHECK_FIELD(DividerPowerErrPct, "divider_power_err_pct")
GATE_CHECK_FIELD(DesignFunctionFails, "design_function_fails")
GATE_CHECK_FIELD(DesignPathErrPct, "design_path_err_pct")
GATE_CHECK_FIELD(DesignFmaxErrPct, "design_fmax_err_pct")
GATE_CHECK_FIELD(DesignPowerErrPct, "design_power_err_pct")
GATE_CHECK_FIELD(DesignDynamicPowerErrPct, "design_dynamic_power_err_pct")
GATE_CHECK_FIELD(DesignLimitViolations, "design_limit_violations")
GATE_CHECK_FIELD(ElapsedS, "elapsed_s")

// A row of GAPS.md keyed check:<field> turns that field's failure, and only that field's, into a
// known gap named by the row's id.
TEST(GateCheck, GapsRowMakesTheFieldAKnownGap) {
  const auto& all = check_gates();
  for (size_t i = 0; i < all.size(); ++i) {
    const auto& g = all[i];
    const auto& other = all[(i + 1) % all.size()];
    SCOPED_TRACE(g.field);
    const auto gaps = report::load_gaps(
        gaps_file("gates_check_" + g.field, fmt::format("| G{} | {} | b | m | ebcml check | 20 | check:{} |\n", 100 + i,
                                                        g.field, g.field)));
    auto f = passing_check();
    g.set(f, just_past(g).front());
    std::vector<std::string> known;
    EXPECT_TRUE(judge(study::check_fields(f), gaps, &known).empty());
    ASSERT_EQ(known.size(), 1u);
    EXPECT_NE(known[0].find(g.field + "="), std::string::npos) << known[0];
    EXPECT_NE(known[0].find(fmt::format("GAPS.md#G{}", 100 + i)), std::string::npos) << known[0];

    // the row names this field only: another field past its bound still fails
    other.set(f, just_past(other).front());
    known.clear();
    const auto fails = judge(study::check_fields(f), gaps, &known);
    ASSERT_EQ(fails.size(), 1u);
    EXPECT_NE(fails[0].find(other.field + "="), std::string::npos) << fails[0];
    EXPECT_EQ(known.size(), 1u);
  }
}

// ---- `ebcml design`: its verdict over corner runs built by hand (no ngspice) ------------------------

namespace {

design::DesignRun design_run(const std::string& corner) {
  design::DesignRun r;
  r.top = "div4";
  r.corner = corner;
  r.function.pass = true;
  r.path_measured = true;
  r.fmax = design::FmaxSearch{};
  r.power_measured = true;
  return r;
}

// Puts `v` into the design field `field` over two corner runs: for an error in %, `v` at ss and half
// its magnitude with the opposite sign at tt, so the verdict must keep the signed worst by magnitude;
// for a count, v runs (or pins) in all.
std::vector<design::DesignRun> design_runs_with(const std::string& field, double v) {
  std::vector<design::DesignRun> runs = {design_run("tt_1p20V_25C"), design_run("ss_1p08V_125C")};
  auto pct = [&](double design::DesignRun::*m) {
    runs[0].*m = -v / 2;
    runs[1].*m = v;
  };
  if (field == "design_function_fails")
    for (int i = 0; i < count(v); ++i) {
      if (i >= static_cast<int>(runs.size())) runs.push_back(design_run("ff_1p32V_m40C"));
      runs[i].function.pass = false;
    }
  else if (field == "design_path_err_pct") pct(&design::DesignRun::path_err_pct);
  else if (field == "design_fmax_err_pct") pct(&design::DesignRun::fmax_err_pct);
  else if (field == "design_power_err_pct") pct(&design::DesignRun::power_err_pct);
  else if (field == "design_dynamic_power_err_pct") pct(&design::DesignRun::dynamic_power_err_pct);
  else if (field == "design_limit_violations") runs[1].sta.limit_violations = count(v);
  else throw std::runtime_error("not a design field: " + field);
  return runs;
}

const std::vector<std::string> kDesignFields = {"design_function_fails", "design_path_err_pct", "design_fmax_err_pct",
                                                "design_power_err_pct", "design_dynamic_power_err_pct",
                                                "design_limit_violations"};

}  // namespace

TEST(GateDesignCommand, VerdictJustPast) {
  for (auto& field : kDesignFields)
    for (double v : just_past(gate(field))) {
      SCOPED_TRACE(fmt::format("{}={}", field, format_double(v)));
      std::vector<std::string> known;
      const auto fails = study::design_verdict(design_runs_with(field, v), {}, &known);
      ASSERT_EQ(fails.size(), 1u);
      EXPECT_NE(fails[0].find(field + "=" + format_double(v) + " "), std::string::npos) << fails[0];
      EXPECT_TRUE(known.empty());
    }
}

TEST(GateDesignCommand, VerdictJustInside) {
  for (auto& field : kDesignFields)
    for (double v : just_inside(gate(field))) {
      SCOPED_TRACE(fmt::format("{}={}", field, format_double(v)));
      std::vector<std::string> known;
      EXPECT_TRUE(study::design_verdict(design_runs_with(field, v), {}, &known).empty());
      EXPECT_TRUE(known.empty());
    }
}

// A corner run that failed has no figures: its zeros neither pass nor fail the others' verdict, and a
// path or fmax not measured adds nothing either.
TEST(GateDesignCommand, FailedRunsAndUnmeasuredFiguresAreNotJudged) {
  const auto& g = gate("design_path_err_pct");
  const double past = g.bound + g.step;
  auto runs = design_runs_with("design_path_err_pct", past);
  runs[1].error = "E3000 ...";
  EXPECT_TRUE(study::design_verdict(runs, {}, nullptr).empty());
  runs[1].error.clear();
  runs[1].path_measured = false;
  EXPECT_TRUE(study::design_verdict(runs, {}, nullptr).empty());
  runs[1].path_measured = true;
  EXPECT_EQ(study::design_verdict(runs, {}, nullptr).size(), 1u);
  // likewise a dynamic power not measured
  auto dyn = design_runs_with("design_dynamic_power_err_pct", past);
  dyn[1].power_measured = false;
  EXPECT_TRUE(study::design_verdict(dyn, {}, nullptr).empty());
  dyn[1].power_measured = true;
  EXPECT_EQ(study::design_verdict(dyn, {}, nullptr).size(), 1u);
}

TEST(GateDesignCommand, GapsRowMakesTheFieldAKnownGap) {
  const auto gaps = report::load_gaps(
      gaps_file("gates_design_cmd", "| G200 | power | b | m | ebcml design | 20 | check:design_power_err_pct |\n"));
  const auto& g = gate("design_power_err_pct");
  std::vector<std::string> known;
  EXPECT_TRUE(study::design_verdict(design_runs_with(g.field, -(g.bound + g.step)), gaps, &known).empty());
  ASSERT_EQ(known.size(), 1u);
  EXPECT_NE(known[0].find("GAPS.md#G200"), std::string::npos) << known[0];
}

// ---- `ebcml divider`: its verdict over corner/variant runs built by hand (no ngspice) -------------

namespace {

// `v` in the ss run of variant r, half its magnitude with the opposite sign in the tt run of p.
std::vector<divider::DividerRun> divider_runs_with(const std::string& field, double v) {
  std::vector<divider::DividerRun> runs(2);
  runs[0].corner = "tt_1p20V_25C";
  runs[0].variant = "p";
  runs[1].corner = "ss_1p08V_125C";
  runs[1].variant = "r";
  auto pct = [&](double divider::DividerRun::*m) {
    runs[0].*m = -v / 2;
    runs[1].*m = v;
  };
  if (field == "divider_path_err_pct") pct(&divider::DividerRun::path_err_pct);
  else if (field == "divider_fmax_err_pct") pct(&divider::DividerRun::fmax_err_pct);
  else if (field == "divider_power_err_pct") pct(&divider::DividerRun::power_err_pct);
  else throw std::runtime_error("not a divider field: " + field);
  return runs;
}

const std::vector<std::string> kDividerFields = {"divider_path_err_pct", "divider_fmax_err_pct", "divider_power_err_pct"};

}  // namespace

TEST(GateDividerCommand, VerdictJustPast) {
  for (auto& field : kDividerFields)
    for (double v : just_past(gate(field))) {
      SCOPED_TRACE(fmt::format("{}={}", field, format_double(v)));
      std::vector<std::string> known;
      const auto fails = study::divider_verdict(divider_runs_with(field, v), {}, &known);
      ASSERT_EQ(fails.size(), 1u);
      EXPECT_NE(fails[0].find(field + "=" + format_double(v) + " "), std::string::npos) << fails[0];
      EXPECT_TRUE(known.empty());
    }
}

TEST(GateDividerCommand, VerdictJustInside) {
  for (auto& field : kDividerFields)
    for (double v : just_inside(gate(field))) {
      SCOPED_TRACE(fmt::format("{}={}", field, format_double(v)));
      std::vector<std::string> known;
      EXPECT_TRUE(study::divider_verdict(divider_runs_with(field, v), {}, &known).empty());
      EXPECT_TRUE(known.empty());
    }
}

TEST(GateDividerCommand, GapsRowMakesTheFieldAKnownGap) {
  const auto gaps = report::load_gaps(
      gaps_file("gates_divider_cmd", "| G201 | fmax | b | m | ebcml divider | 20 | check:divider_fmax_err_pct |\n"));
  const auto& g = gate("divider_fmax_err_pct");
  std::vector<std::string> known;
  EXPECT_TRUE(study::divider_verdict(divider_runs_with(g.field, g.bound + g.step), gaps, &known).empty());
  ASSERT_EQ(known.size(), 1u);
  EXPECT_NE(known[0].find("GAPS.md#G201"), std::string::npos) << known[0];
}
