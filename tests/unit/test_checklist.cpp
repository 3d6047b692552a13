// CHECKLIST.md against GAPS.md: every row of the mission that is not met points to a row of the list
// of unmet figures, and no met row points to a row still there. The committed pair agrees; a copy of
// GAPS.md with a row removed makes every checklist row that points to it fail, by name.
#include <gtest/gtest.h>

#include <map>
#include <set>

#include "report/checklist.h"
#include "report/gaps.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;

namespace {

const char* kGapsHeader = "| id | figure | bound | measured | command | issue | key |\n|---|---|---|---|---|---|---|\n";
const char* kListHeader = "| id | area | item | status | command | gaps |\n|---|---|---|---|---|---|\n";

std::string joined(const std::vector<std::string>& lines) {
  std::string s;
  for (auto& l : lines) s += l + "\n";
  return s;
}

// GAPS.md's text without the row of `id`.
std::string without_row(const std::string& gaps_text, const std::string& id) {
  std::string out;
  for (auto& line : split_lines(gaps_text))
    if (trim(line).rfind("| " + id + " |", 0) != 0) out += line + "\n";
  return out;
}

}  // namespace

TEST(Checklist, CommittedChecklistAgreesWithGaps) {
  const auto rows = report::load_checklist(report::default_checklist_path());
  const auto gaps = report::load_gaps(report::default_gaps_path());
  const auto problems = report::checklist_problems(rows, gaps);
  EXPECT_TRUE(problems.empty()) << joined(problems);

  // The mission's seven cells in both load variants, its five use cases, the next release and CI.
  std::set<std::string> areas, cells;
  for (auto& r : rows) {
    areas.insert(r.area);
    if (r.area == "cell") cells.insert(r.item.substr(0, r.item.find(' ')));
  }
  for (const char* a : {"use case 1", "use case 2", "use case 3", "use case 4", "use case 5", "next release", "CI"})
    EXPECT_TRUE(areas.count(a)) << "no row for " << a;
  for (const char* kind : {"scl_buf", "scl_buf_sf", "scl_mux2", "scl_xor2", "scl_dlatch", "scl_dff", "cml_latch"})
    for (const char* load : {"_p", "_r"})
      EXPECT_TRUE(cells.count(std::string("`") + kind + load + "`:")) << "no row for cell " << kind << load;
}

TEST(Checklist, RemovingARowFromGapsFailsTheChecklistRowsThatPointToIt) {
  const auto rows = report::load_checklist(report::default_checklist_path());
  const std::string gaps_text = read_file(report::default_gaps_path());
  std::map<std::string, std::vector<std::string>> pointing;  // gap id -> checklist rows not met
  for (auto& r : rows)
    if (r.status != "met")
      for (auto& id : r.gaps) pointing[id].push_back(r.id);
  ASSERT_FALSE(pointing.empty()) << "no checklist row points to GAPS.md";
  const std::string dir = test::fresh_dir("checklist_gaps");
  for (auto& [id, ids] : pointing) {
    write_file_atomic(dir + "/GAPS.md", without_row(gaps_text, id));
    const auto gaps = report::load_gaps(dir + "/GAPS.md");
    for (auto& g : gaps) ASSERT_NE(g.id, id) << "the copy still holds " << id;
    const auto problems = report::checklist_problems(rows, gaps);
    for (auto& row : ids) {
      bool named = false;
      for (auto& p : problems) named |= p.find(": " + row + " (") != std::string::npos && p.find(id) != std::string::npos;
      EXPECT_TRUE(named) << "GAPS.md without " << id << ": row " << row << " not named in\n" << joined(problems);
    }
  }
}

TEST(Checklist, UnmetRowWithoutARowAndMetRowPointingToAListedRowFail) {
  const std::string dir = test::fresh_dir("checklist_synthetic");
  write_file_atomic(dir + "/GAPS.md", std::string(kGapsHeader) + "| G5 | x | 1 | 2 | ebcml a | 19 | - |\n");
  write_file_atomic(dir + "/CHECKLIST.md", std::string(kListHeader) +
                                               "| C1 | CI | a | not met | ebcml a | - |\n"
                                               "| C2 | CI | b | met | ebcml b | G5 |\n"
                                               "| C3 | CI | c | not built | ebcml c | G6 |\n"
                                               "| C4 | CI | d | not met | ebcml d | G5 |\n"
                                               "| C5 | CI | e | met | ebcml e | - |\n");
  const auto rows = report::load_checklist(dir + "/CHECKLIST.md");
  const auto problems = report::checklist_problems(rows, report::load_gaps(dir + "/GAPS.md"), "CHECKLIST.md");
  ASSERT_EQ(problems.size(), 3u) << joined(problems);
  EXPECT_NE(problems[0].find("CHECKLIST.md:3: C1 (not met) points to no row"), std::string::npos) << problems[0];
  EXPECT_NE(problems[1].find("C2 (met) points to G5, still in GAPS.md"), std::string::npos) << problems[1];
  EXPECT_NE(problems[2].find("C3 (not built) points to G6, which GAPS.md does not hold"), std::string::npos)
      << problems[2];
}

TEST(Checklist, MalformedChecklistIsRefusedWithFileAndLine) {
  const std::string dir = test::fresh_dir("checklist_bad");
  auto refused = [&](const std::string& body, const std::string& expect) {
    write_file_atomic(dir + "/CHECKLIST.md", std::string(kListHeader) + body);
    try {
      report::load_checklist(dir + "/CHECKLIST.md");
      ADD_FAILURE() << "accepted: " << body;
    } catch (const Error& e) {
      EXPECT_NE(std::string(e.what()).find(expect), std::string::npos) << e.what();
    }
  };
  refused("| C1 | CI | a | done | ebcml a | - |\n", "CHECKLIST.md:3: row C1 status 'done'");
  refused("| C1 | CI | a | met | ebcml a | - |\n| C1 | CI | b | met | ebcml b | - |\n", "CHECKLIST.md:4: id C1 repeated");
  refused("| C1 | CI | a | not met | ebcml a | G4; G5 |\n", "CHECKLIST.md:3: gap 'G4;'");
  refused("| C1 | CI | a | met | ebcml a |\n", "CHECKLIST.md:3: a row needs 6 cells");
}
