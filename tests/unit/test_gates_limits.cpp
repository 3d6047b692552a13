// Gates of issue 20 (tests/gates.md) on limits by count and on a verdict: the transients a bisection
// may take inside one ngspice session ({{max_probes}}, defaults::kMaxBisectionTransients), the cycles
// of `ebcml design --cycles` (defaults::kMaxDesignCycles), and a fault row whose deviation cannot be
// measured. Each limit is one step past (must fail) and at the limit (must pass), read from
// src/defaults.h, through the code the flow runs.
#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <cstdio>
#include <limits>
#include <string>
#include <sys/wait.h>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "cache/cache.h"
#include "char/sweep_retry.h"
#include "cli/validators.h"
#include "deck/render.h"
#include "defaults.h"
#include "faults/fault_report.h"
#include "kit/kit.h"
#include "spice/engine.h"
#include "test_support.h"

using namespace ebcml;

// ---- spice.bisection_transients: a search inside one session gives up after kMaxBisectionTransients ----

namespace {

constexpr double kWPass_ps = 1.0;  // the passing end of the first bracket; its failing end is 0

struct Search {
  spice::SweepPoint point;
  std::string name;  // the sweep's name, which its error carries
  double res_ps = 0;
};

// One search of decks/pulse_width.control (the clock's minimum pulse width of flip-flops and latches)
// on tests/cases/bisection_count.sp, sized to end after `transients` transients: the reference run,
// the probe at the failing end (0 fails), then one halving of the bracket [0, kWPass_ps] per transient,
// since every positive width passes. After n transients the bracket is kWPass_ps / 2^(n-2) wide; a
// resolution of 1.5 x the width after `transients` lies between it and the width one transient
// before (the deck prints its numbers with 6 digits: far from either).
Search search(int transients, const std::string& tag) {
  Search s;
  s.res_ps = 1.5 * kWPass_ps / std::ldexp(1.0, transients - 2);
  // No max_probes here: deck::render gives every template the one bound (the marked line).
  const deck::Vars v = {{"clock", "an ideal source"}, {"res_ps", fmt::format("{:.6e}", s.res_ps)},
                        {"trig_after", "0"},          {"pushout", "0.1"},
                        {"q_p", "q"},                 {"q_n", "qref"}};
  spice::SweepSpec spec;
  spec.name = "bisection_count_" + tag;
  spec.base_deck = deck::render_file(test::case_path("bisection_count.sp"), v);
  spec.body = deck::render_file(deck::decks_dir() + "/pulse_width.control", v);
  spec.outputs = {"ebc_w_lo", "ebc_w_hi", "ebc_lo_pass", "ebc_ntran"};
  spec.columns = {{"tck", true, {10e-12}},       {"tp", true, {100e-12}},   {"tend", true, {200e-12}},
                  {"tstep", true, {1e-12}},      {"w_pass", false, {kWPass_ps}}, {"w_fail", false, {0.0}}};
  spice::RunOptions opt;
  opt.work_root = test::fresh_dir("gate-bisect-" + tag);
  spice::Engine eng(kit::find_kit(), cache::Cache(test::fresh_dir("gate-bisect-cache-" + tag)), opt);
  // The reader the characterisation uses (char/pulse_width.cpp): a failed point carries its error.
  auto r = chr::sweep_with_step_retry(eng, spec);
  EXPECT_EQ(r.points.size(), 1u);
  s.point = r.points.at(0);
  s.name = spec.name;
  return s;
}

}  // namespace

TEST(GateSpice, BisectionTransientsJustPast) {
  const int max = defaults::kMaxBisectionTransients;
  const auto s = search(max + 1, "past");
  EXPECT_FALSE(s.point.ok);
  EXPECT_TRUE(s.point.values.empty());
  EXPECT_NE(s.point.error.find(fmt::format("no convergence within {} transients", max)), std::string::npos)
      << s.point.error;
  EXPECT_NE(s.point.error.find(s.name), std::string::npos) << s.point.error;  // names the deck
  EXPECT_EQ(s.point.error.find('\n'), std::string::npos) << s.point.error;
}

TEST(GateSpice, BisectionTransientsJustInside) {
  const int max = defaults::kMaxBisectionTransients;
  for (int n : {max, max - 1}) {
    const auto s = search(n, fmt::format("inside{}", n));
    ASSERT_TRUE(s.point.ok) << s.point.error;
    const auto& x = s.point.values;
    EXPECT_EQ(x.at("ebc_ntran"), n);  // it took exactly the transients it was sized for
    EXPECT_EQ(x.at("ebc_w_lo"), 0.0);
    EXPECT_EQ(x.at("ebc_lo_pass"), 0.0);
    EXPECT_GT(x.at("ebc_w_hi"), 0.0);
    EXPECT_LE(x.at("ebc_w_hi") - x.at("ebc_w_lo"), s.res_ps);   // closed to the resolution
    EXPECT_GT(2 * (x.at("ebc_w_hi") - x.at("ebc_w_lo")), s.res_ps);  // and not one halving earlier
  }
}

// ---- design.max_cycles: `ebcml design --cycles` at most kMaxDesignCycles ----

namespace {

// `--cycles <n>` through the validator `ebcml design` checks it with (cli/validators.h): "" when it
// parses, else CLI11's message, which names the option (main prints it as one numbered line).
std::string cycles_problem(int n) {
  CLI::App app;
  int cycles = 0;
  app.add_option("--cycles", cycles)->check(cli::design_cycles());
  try {
    app.parse(fmt::format("--cycles {}", n));
  } catch (const CLI::ParseError& e) {
    return e.what();
  }
  EXPECT_EQ(cycles, n);
  return "";
}

// The ebcml binary's stderr and exit status for `ebcml design <rtl> --cycles <n>` (a value refused
// while parsing: no synthesis, no ngspice).
std::pair<std::string, int> design_cli(int n) {
  const std::string cmd = fmt::format("{} design {} --cycles {} 2>&1 >/dev/null", EBCML_BIN,
                                      test::case_path("golden_pipeline.v"), n);
  std::string out;
  FILE* p = ::popen(cmd.c_str(), "r");
  if (!p) return {"popen failed", -1};
  std::array<char, 4096> buf{};
  while (std::fgets(buf.data(), buf.size(), p)) out += buf.data();
  const int st = ::pclose(p);
  return {out, WIFEXITED(st) ? WEXITSTATUS(st) : -1};
}

}  // namespace

TEST(GateDesign, CyclesJustPast) {
  for (const int n : {defaults::kMinDesignCycles - 1, defaults::kMaxDesignCycles + 1}) {
    const std::string e = cycles_problem(n);
    EXPECT_NE(e.find("--cycles"), std::string::npos) << e;
    EXPECT_NE(e.find(std::to_string(n)), std::string::npos) << e;
    EXPECT_EQ(e.find('\n'), std::string::npos) << e;
    // The command itself: one numbered line naming the option, a non-zero exit.
    const auto [out, status] = design_cli(n);
    EXPECT_NE(status, 0);
    EXPECT_EQ(out, fmt::format("ebcml: E0203 {}\n", e));
  }
}

TEST(GateDesign, CyclesJustInside) {
  EXPECT_EQ(cycles_problem(defaults::kMinDesignCycles), "");
  EXPECT_EQ(cycles_problem(defaults::kMaxDesignCycles), "");
}

// ---- the fault verdict on a deviation that cannot be measured ----

TEST(GateFaults, NanDeviationIsOutside) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  for (auto q : {faults::Quantity::Delay, faults::Quantity::FitDelay, faults::Quantity::Constraint,
                 faults::Quantity::Direction}) {
    SCOPED_TRACE(faults::quantity_name(q));
    faults::FaultRow measured;
    measured.quantity = q;
    measured.expected = measured.measured = 1e-11;  // deviation 0: inside any tolerance
    measured.tolerance = 0.1;
    ASSERT_FALSE(measured.outside());
    faults::FaultRow lost = measured;
    lost.expected = nan;  // the model states no number (or the run gave none)
    EXPECT_TRUE(std::isnan(lost.deviation()));
    EXPECT_TRUE(lost.outside());
    faults::FaultReport good, bad;
    good.baseline = {measured};
    bad.baseline = {measured, lost};
    EXPECT_TRUE(good.baseline_passes());
    EXPECT_FALSE(bad.baseline_passes());
    // A planted fault is caught by a value only: the one it could not measure is missed.
    faults::FaultReport planted;
    planted.faults = {lost};
    EXPECT_EQ(planted.caught(), 0);
    EXPECT_EQ(planted.missed(), 1);
  }
  // 0/0: a relative deviation against a measured delay of zero.
  faults::FaultRow zero;
  zero.quantity = faults::Quantity::Delay;
  zero.tolerance = 0.1;
  EXPECT_TRUE(std::isnan(zero.deviation()));
  EXPECT_TRUE(zero.outside());
}
