// Limits by count, never by seconds (issue 19): every ngspice transient is bounded by
// kTranPointsPerMaxStep x tstop / tmax accepted timepoints (decks/tran_bound.control), armed by
// {{tran_bound}} in the templates and appended to decks without a control block; reaching it is one
// line naming the deck and the count.
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <regex>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "deck/render.h"
#include "defaults.h"
#include "spice/engine.h"
#include "spice/runner.h"
#include "spice/tran_bound.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;
using test::error_of;
namespace fs = std::filesystem;

namespace {

// N of the spec: min(kMaxTranPoints, ceil(K x tstop / tmax)), tmax = the given one, else
// min(tstep, tstop / 50) (ngspice's rule, traninit.c).
long expected_points(double tstep, double tstop, double tmax = 0) {
  const double dt = tmax > 0 ? tmax : std::min(tstep, tstop / 50);
  return std::min<long>(defaults::kMaxTranPoints,
                        static_cast<long>(std::ceil(defaults::kTranPointsPerMaxStep * tstop / dt)));
}

}  // namespace

TEST(TranBound, EveryTemplateTransientIsArmedRightBeforeIt) {
  int trans = 0;
  for (const std::string dir : {"/decks", "/tests/cases", "/bench"}) {
    for (auto& e : fs::directory_iterator(deck::project_dir() + dir)) {
      const std::string ext = e.path().extension().string();
      if (ext != ".sp" && ext != ".control") continue;
      std::string prev;
      int n = 0;
      for (auto& line : split_lines(read_file(e.path().string()))) {
        ++n;
        const std::string t = trim(line);
        if (t.empty() || t[0] == '*') continue;
        auto w = split_ws(to_lower(t));
        if (w[0] == "tran" || w[0] == "run") {
          ++trans;
          EXPECT_EQ(prev, "{{tran_bound}}") << e.path() << ":" << n;
          if (w[0] == "tran") {
            EXPECT_EQ(t, "tran $ebc_tran") << e.path() << ":" << n;
          }
        }
        prev = t;
      }
    }
  }
  EXPECT_GT(trans, 30);
}

TEST(TranBound, ANetlistDeckGetsItsOwnTranBoundedBeforeItsEnd) {
  const std::string deck = test::render_case("scl_pair.sp");
  const std::string run = spice::bound_transients(deck, "/w/deck.sp");
  const auto tail = run.substr(run.find("\n.control\n"));
  EXPECT_NE(tail.find("\nset ebc_tran = ( \"5e-13\" \"1.1e-09\" )\n"), std::string::npos) << tail;
  EXPECT_NE(tail.find("\nstop after $&ebc_tb_n\nrun\n"), std::string::npos) << tail;
  EXPECT_EQ(run.substr(run.size() - 12), "\n.endc\n.end\n");
  // A tmax of its own is passed on; tstart is not counted.
  const std::string with_tmax = spice::bound_transients("* t\nV1 a 0 1\n.tran 1ps 2n 0.5n 3p UIC\n.end\n", "d.sp");
  EXPECT_NE(with_tmax.find("set ebc_tran = ( \"1e-12\" \"2e-09\" 0 \"3e-12\" )"), std::string::npos) << with_tmax;
  // A deck with no transient stays as it is.
  EXPECT_EQ(spice::bound_transients("* t\nV1 a 0 1\n.op\n.end\n", "d.sp"), "* t\nV1 a 0 1\n.op\n.end\n");
}

TEST(TranBound, AnUnboundTransientIsRefusedNamingTheDeckLine) {
  EXPECT_EQ(error_of([] { spice::bound_transients("* t\n.control\nop\ntran 1p 1n\n.endc\n.end\n", "/w/deck.sp"); }),
            "E1020 /w/deck.sp:4: 'tran 1p 1n' without the timepoint bound: put {{tran_bound}} right before it and "
            "run `tran $ebc_tran` (decks/tran_bound.control)");
  // Armed, but on other arguments than the bound was counted from.
  const std::string armed =
      deck::render("* t\n.control\nset ebc_tran = ( 1p 1n )\n{{tran_bound}}\ntran 1p 2n\n.endc\n", {}, "t");
  EXPECT_NE(error_of([&] { spice::bound_transients(armed, "d.sp"); }).find("'tran 1p 2n' without the timepoint bound"),
            std::string::npos);
  EXPECT_EQ(error_of([&] { spice::bound_transients(deck::render("* t\n.control\nset ebc_tran = ( 1p 1n )\n"
                                                                "{{tran_bound}}\ntran $ebc_tran\n.endc\n", {}, "t"),
                                                   "d.sp"); }),
            "");
  EXPECT_NE(error_of([] { spice::bound_transients("* t\n.tran 1p 1n\n.control\nrun\n.endc\n", "d.sp"); })
                .find("d.sp:2: a .tran line in a deck with a control block"),
            std::string::npos);
  EXPECT_NE(error_of([] { spice::bound_transients("* t\n.tran 1p {tstop}\n.end\n", "d.sp"); })
                .find("d.sp:2: '{tstop}' is not a number"),
            std::string::npos);
  EXPECT_NE(error_of([] { spice::bound_transients("* t\n.tran 1p 1n\n.tran 1p 2n\n.end\n", "d.sp"); })
                .find("d.sp:3: a second .tran line"),
            std::string::npos);
}

// ngspice itself reads the count the snippet arms: `status` lists the breakpoint as it parsed it. A
// count it could not parse ("2E+06") would list nothing and leave the transient unbounded.
TEST(TranBound, NgspiceArmsTheCountOfTheSpecAndNeverMoreThanItCanParse) {
  struct Case {
    std::string args;
    long want;
  };
  const std::vector<Case> cases = {
      {"\"1p\" \"1n\"", expected_points(1e-12, 1e-9)},                    // tmax = tstep
      {"\"1n\" \"2n\"", expected_points(1e-9, 2e-9)},                     // tmax = tstop / 50
      {"\"1p\" \"1n\" 0 \"0.1p\"", expected_points(1e-12, 1e-9, 0.1e-12)},  // tmax given
      {"\"1e-21\" \"1\"", defaults::kMaxTranPoints},                       // 1e21 x K
      {"\"1p\" \"1\" 0 \"1e-300\"", defaults::kMaxTranPoints},             // 1e300 x K
  };
  std::vector<std::string> args;
  for (auto& c : cases) args.push_back(c.args);
  const auto armed = test::armed_tran_counts(args);
  ASSERT_EQ(armed.size(), cases.size());
  for (size_t i = 0; i < cases.size(); ++i) EXPECT_EQ(armed[i], cases[i].want) << cases[i].args;
}

TEST(TranBound, ACollapsingStepStopsAtTheCountWithOneLineNamingTheDeck) {
  spice::RunOptions opt;
  opt.work_root = test::fresh_dir("collapse");
  spice::Engine eng(kit::find_kit(), cache::Cache(test::fresh_dir("collapse-cache")), opt);
  const std::string deck = test::render_case("step_collapse.sp");
  const std::string first = error_of([&] { eng.measure(deck, "step_collapse"); });
  const std::string want =
      fmt::format(": timepoint bound: ngspice stopped the transient after {} timepoints ({} x tstop/tmax)",
                  expected_points(1e-9, 1e-6), defaults::kTranPointsPerMaxStep);
  EXPECT_TRUE(std::regex_search(first, std::regex("^E[0-9]{4} .*/step_collapse-[^ ]*/deck\\.sp: timepoint bound: ")))
      << first;
  EXPECT_NE(first.find(want), std::string::npos) << first;
  EXPECT_EQ(first.find('\n'), std::string::npos) << first;
  // The deck's own failure, the same on any machine: cached like any other, not run again.
  EXPECT_EQ(error_of([&] { eng.measure(deck, "step_collapse"); }), first);
  EXPECT_EQ(eng.runs(), 1);
}

TEST(SpiceOutput, TheBoundReachedFailsThePointItCutShort) {
  EXPECT_EQ(spice::classify_line("12: condition met: stop  after 4000")->message,
            fmt::format("ngspice stopped the transient after 4000 timepoints ({} x tstop/tmax)",
                        defaults::kTranPointsPerMaxStep));
  // ngspice goes on with the script: what it measures after is on a cut-off transient.
  auto p = spice::parse_output("BEGIN 0\n3 : condition met: stop  after 4000\ndoAnalyses: pause requested\n"
                               "tran simulation interrupted\nPOINT 0 tpd=1e-11\n");
  ASSERT_EQ(p.points.size(), 1u);
  ASSERT_FALSE(p.points[0].ok());
  EXPECT_EQ(p.points[0].main_failure().cls, "timepoint bound");
}
