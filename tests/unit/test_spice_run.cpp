// Real ngspice runs on SG13G2 decks from tests/cases: the parsed numbers are physical, and every
// failure class comes back as an error naming the deck, never as a number.
#include <filesystem>
#include <regex>
#include <stdexcept>
#include <gtest/gtest.h>

#include "spice/process.h"
#include "spice/runner.h"
#include "test_support.h"
#include "util/text.h"

using namespace ebcml;

namespace {

spice::RunOutcome run_case(const std::string& name) {
  static auto kit = kit::find_kit();
  spice::RunOptions opt;
  opt.work_root = test::fresh_dir("run");
  return spice::run_deck(kit, test::render_case(name), name, opt);
}

}  // namespace

TEST(SpiceRun, SclPairDelayAndSwingAreMeasured) {
  auto r = run_case("scl_pair.sp");
  ASSERT_TRUE(r.ok) << r.error;
  const auto& m = r.parsed.meas;
  ASSERT_TRUE(m.count("tpd_rise") && m.count("swing") && m.count("vout_hi"));
  // The pair switches its tail current fully: the high output sits near VDD, the swing is a few
  // hundred mV, and the delay of a 2 um pair into 5 fF is some picoseconds.
  EXPECT_GT(m.at("vout_hi"), 1.1);
  EXPECT_LE(m.at("vout_hi"), 1.2);
  EXPECT_GT(m.at("swing"), 0.1);
  EXPECT_LT(m.at("swing"), 0.9);
  EXPECT_GT(m.at("tpd_rise"), 1e-12);
  EXPECT_LT(m.at("tpd_rise"), 100e-12);
  EXPECT_GT(r.parsed.analysis_s, 0.0);
}

struct FailCase {
  const char* deck;
  const char* cls;
  const char* culprit;  // start of the deck line the error must point at ("" : none expected)
};

void PrintTo(const FailCase& c, std::ostream* os) { *os << c.deck; }

// 1-based line of the rendered deck that starts with `prefix`.
int line_starting(const std::string& deck, const std::string& prefix) {
  auto lines = split_lines(deck);
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].rfind(prefix, 0) == 0) return static_cast<int>(i + 1);
  return 0;
}

class SpiceFailure : public ::testing::TestWithParam<FailCase> {};

TEST_P(SpiceFailure, IsAnErrorNamingDeckClassAndLine) {
  const auto& c = GetParam();
  auto r = run_case(c.deck);
  EXPECT_FALSE(r.ok);
  EXPECT_TRUE(r.parsed.meas.empty() || !r.ok);
  EXPECT_EQ(r.error.find('\n'), std::string::npos) << "one line: " << r.error;
  EXPECT_TRUE(std::regex_search(r.error, std::regex("^E[0-9]{4} "))) << "numbered: " << r.error;
  EXPECT_EQ(r.error.find(r.deck_path), 6u) << r.error;
  EXPECT_NE(r.error.find(std::string(": ") + c.cls + ":"), std::string::npos) << r.error;
  if (*c.culprit) {
    int line = line_starting(test::render_case(c.deck), c.culprit);
    ASSERT_GT(line, 0);
    EXPECT_NE(r.error.find(r.deck_path + ":" + std::to_string(line) + ":"), std::string::npos) << r.error;
  }
  // The failing deck is kept for the user to open, as it ran: the case's lines up to its .end, then
  // the block that bounds its .tran (spice/tran_bound.h).
  const std::string kept = read_file(r.deck_path), text = test::render_case(c.deck);
  EXPECT_EQ(kept.substr(0, text.find("\n.end") + 1), text.substr(0, text.find("\n.end") + 1));
  EXPECT_NE(kept.find("\nstop after $&ebc_tb_n\nrun\n"), std::string::npos) << kept;
}

INSTANTIATE_TEST_SUITE_P(Classes, SpiceFailure,
                         ::testing::Values(FailCase{"fail_timestep.sp", "timestep too small", ""},
                                           FailCase{"fail_singular.sp", "singular matrix", ""},
                                           FailCase{"fail_meas.sp", "measurement failed", ".meas"},
                                           FailCase{"fail_subckt.sp", "unknown subckt", "X1"},
                                           FailCase{"fail_pins.sp", "subckt pin count", "X1"},
                                           FailCase{"fail_model.sp", "unknown model", "M1"},
                                           FailCase{"fail_include.sp", "missing include", ".include"}),
                         [](const auto& info) {
                           std::string n = info.param.deck;
                           return n.substr(5, n.size() - 8);
                         });

TEST(SpiceRun, PinCountMismatchNamesNgspiceCauseAndDeckLine) {
  auto r = run_case("fail_pins.sp");
  ASSERT_FALSE(r.ok);
  EXPECT_NE(r.error.find("Too few parameters for subcircuit type \"scl_buf_r\""), std::string::npos) << r.error;
  EXPECT_NE(r.error.find("[deck line: X1 a 0 0 scl_buf_r]"), std::string::npos) << r.error;
  EXPECT_EQ(r.error.find("Simulation interrupted"), std::string::npos) << r.error;
}

TEST(SpiceRun, GenericAbortGivesWayToTheLineBeforeIt) {
  // ngspice's "Simulation interrupted due to error!" after a cause no rule knows: the cause leads.
  const std::string deck = "* title names nothing\nV1 a 0 1\nXfoo a 0 mycell\n.end\n";
  spice::Failure f{"analysis aborted", "Simulation interrupted due to error!",
                   "Some new complaint about \"mycell\" (instance: xxfoo)"};
  std::string e = spice::describe_failure(deck, "/w/deck.sp", f);
  EXPECT_EQ(e, "E1018 /w/deck.sp:3: analysis aborted: Some new complaint about \"mycell\" (instance: xxfoo) (then: "
               "Simulation interrupted due to error!) [deck line: Xfoo a 0 mycell]");
  // A context that is ngspice's echo of the title is no cause.
  f.context = "Circuit: * title names nothing";
  EXPECT_EQ(spice::describe_failure(deck, "/w/deck.sp", f),
            "E1016 /w/deck.sp: analysis aborted: Simulation interrupted due to error!");
}

TEST(Process, ProgressIsReportedWhileWaiting) {
  spice::ProcessSpec spec;
  spec.argv = {"sleep", "1.1"};
  spec.progress_every_s = 0.25;
  std::vector<double> at;
  spec.on_progress = [&](double s) { at.push_back(s); };
  auto r = spice::run_process(spec);
  EXPECT_EQ(r.exit_code, 0);
  // At 0.25, 0.5, 0.75 and 1.0 s: one call per interval, in order, none after the child ended.
  ASSERT_GE(at.size(), 3u);
  EXPECT_LE(at.size(), 4u);
  for (size_t i = 0; i < at.size(); ++i) EXPECT_NEAR(at[i], 0.25 * static_cast<double>(i + 1), 0.1);
}

// A reader that throws (a cache write that fails) leaves no child behind: run_process kills and
// reaps the child's group before the exception leaves it, so nothing outlives its reader.
TEST(Process, AReaderThatThrowsLeavesNoChild) {
  spice::ProcessSpec spec;
  spec.argv = {"sh", "-c", "echo $$; while :; do :; done"};  // never ends on its own
  std::string pid;
  spec.on_line = [&](const std::string& line) {
    pid = line;
    throw std::runtime_error("reader failed");
  };
  EXPECT_THROW(spice::run_process(spec), std::runtime_error);
  ASSERT_FALSE(pid.empty());
  EXPECT_FALSE(std::filesystem::exists("/proc/" + pid)) << "child " << pid << " outlived its reader";
}

TEST(SpiceOutput, ClassifiesNgspiceLines) {
  EXPECT_EQ(spice::classify_line("doAnalyses: TRAN:  Timestep too small; time = 7e-16")->cls, "timestep too small");
  EXPECT_EQ(spice::classify_line("Error: Transient op failed, timestep too small")->cls, "timestep too small");
  EXPECT_FALSE(spice::classify_line("tpd  =  6.227372e-12 targ=  1.087274e-10 trig=  1.025000e-10"));
  EXPECT_FALSE(spice::classify_line("Note: No compatibility mode selected!"));
  EXPECT_FALSE(spice::classify_line("Circuit: * failure class: unknown subckt. X1 calls a cell"));
}

TEST(SpiceOutput, ReadsMeasLinesNotRusage) {
  auto p = spice::parse_output(
      "tpd                 =  6.227372e-12 targ=  1.087274e-10 trig=  1.025000e-10\n"
      "vmax = 1.19 at= 5e-10\n"
      "swing = 0.3\n"
      "Stack = 0 bytes.\n"
      "Total analysis time (seconds) = 0.0458713\n");
  EXPECT_EQ(p.meas.size(), 3u);
  EXPECT_DOUBLE_EQ(p.meas.at("tpd"), 6.227372e-12);
  EXPECT_DOUBLE_EQ(p.meas.at("vmax"), 1.19);
  EXPECT_DOUBLE_EQ(p.analysis_s, 0.0458713);
}

TEST(SpiceOutput, PointWithEmptyValueOrErrorHasNoNumbers) {
  auto p = spice::parse_output(
      "BEGIN 0\nPOINT 0 tpd=1.2e-11\n"
      "BEGIN 1\nError: measure  tpd  trig(TARG) : out of interval\nPOINT 1 tpd=3e-11\n"
      "BEGIN 2\nPOINT 2 tpd=\n"
      "BEGIN 3\n");
  ASSERT_EQ(p.points.size(), 4u);
  EXPECT_TRUE(p.points[0].ok());
  EXPECT_FALSE(p.points[1].ok());
  EXPECT_EQ(p.points[1].main_failure().cls, "measurement failed");
  EXPECT_FALSE(p.points[2].ok());
  EXPECT_FALSE(p.points[3].ok());  // began, never finished
}

TEST(SpiceOutput, SingularMatrixRecoveredByGminSteppingIsNoFailure) {
  auto ok = spice::parse_output(
      "Warning: singular matrix:  check node q.xdut.xqd2.qnpn13g2#baseBI\n"
      "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nNo. of Data Rows : 3\n");
  EXPECT_TRUE(ok.failures.empty());
  auto bad = spice::parse_output(
      "Warning: singular matrix:  check node v1#branch\nWarning: source stepping failed\n");
  ASSERT_EQ(bad.failures.size(), 1u);
  EXPECT_EQ(bad.failures[0].cls, "singular matrix");
  EXPECT_NE(bad.failures[0].message.find("check node v1#branch"), std::string::npos);
}
