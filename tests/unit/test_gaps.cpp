// GAPS.md, the one list of unmet figures: the committed file parses, a malformed one is refused by
// name, and a bounded check field outside its bound fails unless a row names it.
#include <gtest/gtest.h>

#include "report/gaps.h"
#include "study/check_fields.h"
#include "study/kitref_study.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;

namespace {
const char* kHeader =
    "| id | figure | bound | measured | command | issue | key |\n|---|---|---|---|---|---|---|\n";
}

TEST(Gaps, CommittedListParsesWithUniqueIdsAndACommandPerRow) {
  auto gaps = report::load_gaps(report::default_gaps_path());
  for (auto& g : gaps) EXPECT_NE(g.command.find("ebcml"), std::string::npos) << g.id << " names no ebcml command";
}

TEST(Gaps, MalformedListIsRefusedWithFileAndLine) {
  std::string dir = test::fresh_dir("gaps");
  write_file_atomic(dir + "/GAPS.md", std::string(kHeader) + "| G1 | x | 1 | 2 | ebcml a | 1 | - |\n| G1 | y | 1 | 2 | ebcml b | 1 | - |\n");
  try {
    report::load_gaps(dir + "/GAPS.md");
    FAIL() << "repeated id accepted";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("GAPS.md:4: id G1 repeated"), std::string::npos) << e.what();
  }
  write_file_atomic(dir + "/GAPS.md", std::string(kHeader) + "| G2 | x | 1 | 2 | ebcml a | 1 |\n");
  EXPECT_THROW(report::load_gaps(dir + "/GAPS.md"), Error);
  write_file_atomic(dir + "/GAPS.md", std::string(kHeader) + "| G3 | x | 1 | 2 | ebcml a | 1 | playback |\n");
  EXPECT_THROW(report::load_gaps(dir + "/GAPS.md"), Error);
}

TEST(Gaps, FieldOutsideItsBoundFailsUnlessARowNamesIt) {
  std::string dir = test::fresh_dir("gaps_judge");
  write_file_atomic(dir + "/GAPS.md",
                    std::string(kHeader) + "| G7 | playback | 5 % | 6 % | ebcml check | 4 | check:playback_worst_pct |\n");
  auto gaps = report::load_gaps(dir + "/GAPS.md");
  std::vector<report::BoundedField> fields = {{"playback_worst_pct", 6.0, 5.0},
                                              {"kitref_median_pct", 30.0, 25.0},
                                              {"sta_warnings", 0.0, 0.0},
                                              {"faults_baseline_pass", 0.0, 1.0, report::Side::lower}};
  std::vector<std::string> known;
  auto fails = report::judge_fields(fields, gaps, &known);
  ASSERT_EQ(known.size(), 1u);
  EXPECT_NE(known[0].find("GAPS.md#G7"), std::string::npos);
  ASSERT_EQ(fails.size(), 2u);
  EXPECT_NE(fails[0].find("kitref_median_pct=30"), std::string::npos);
  EXPECT_NE(fails[1].find("faults_baseline_pass=0"), std::string::npos);
}

// `ebcml check`'s kit reference: a kit cell of the sample that fails leaves the medians, so it
// fails the check by itself (kitref_failed_cells, bound 0) unless a row names it.
TEST(Gaps, AFailedKitCellFailsTheCheckUnlessARowNamesIt) {
  // The check's own field (study/check_fields.h) over the failed runs.
  auto kitref_failed_field = [](const study::KitrefSummary& s) {
    study::CheckFigures fig;
    fig.baseline_passes = true;
    fig.kitref_failed_cells = static_cast<int>(s.failed_runs.size());
    for (auto& f : study::check_fields(fig))
      if (f.field == "kitref_failed_cells") return f;
    throw std::runtime_error("no kitref_failed_cells field");
  };
  study::KitrefSummary s;
  // Two failures of one cell run (its tables, then a pin's capacitance states) are one failed run.
  s.result.failed = {{"tt_1p20V_25C plain sg13g2_dfrbp_1", "E2261 ..."},
                     {"tt_1p20V_25C plain sg13g2_dfrbp_1 pin capacitance states of CLK", "E2262 ..."}};
  s.failed_runs = study::failed_kit_runs(s.result);
  ASSERT_EQ(s.failed_runs, std::vector<std::string>{"tt_1p20V_25C plain sg13g2_dfrbp_1"});
  const auto field = kitref_failed_field(s);
  EXPECT_EQ(field.field, "kitref_failed_cells");
  EXPECT_EQ(field.value, 1.0);

  std::vector<std::string> known;
  auto fails = report::judge_fields({field}, {}, &known);
  ASSERT_EQ(fails.size(), 1u);
  EXPECT_NE(fails[0].find("kitref_failed_cells=1"), std::string::npos) << fails[0];
  EXPECT_TRUE(known.empty());

  std::string dir = test::fresh_dir("gaps_kitref");
  write_file_atomic(dir + "/GAPS.md", std::string(kHeader) +
                                          "| G9 | kit cell fails | 0 | 1 | ebcml check | 19 | check:kitref_failed_cells |\n");
  fails = report::judge_fields({field}, report::load_gaps(dir + "/GAPS.md"), &known);
  EXPECT_TRUE(fails.empty());
  ASSERT_EQ(known.size(), 1u);
  EXPECT_NE(known[0].find("GAPS.md#G9"), std::string::npos) << known[0];

  s.result.failed.clear();
  s.failed_runs = study::failed_kit_runs(s.result);
  known.clear();
  EXPECT_TRUE(report::judge_fields({kitref_failed_field(s)}, {}, &known).empty());
  EXPECT_TRUE(known.empty());
}
