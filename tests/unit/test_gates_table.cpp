// tests/gates.md, the table of every gate, against the code: each gate marker in src/, bench/ and
// decks/ has its row and each row its marker; every bound constant of src/defaults.h is named by a row
// and the row states its value; side, kind and the two tests' names are well formed.
// tests/cli/gates_tests_exist.sh checks that the named tests are in `ctest -N`.
#include <filesystem>
#include <map>
#include <regex>
#include <set>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "defaults.h"
#include "deck/render.h"
#include "kit/corner.h"
#include "report/markdown.h"
#include "util/text.h"

using namespace ebcml;
namespace fs = std::filesystem;

namespace {

struct GateRow {
  std::string id, code, bound, side, kind, step, past, inside;
  int line = 0;
};

std::vector<GateRow> gate_rows() {
  const std::string path = deck::project_dir() + "/tests/gates.md";
  std::vector<GateRow> rows;
  auto lines = split_lines(read_file(path));
  for (size_t i = 0; i < lines.size(); ++i) {
    auto c = report::markdown_row_cells(lines[i]);
    if (c.size() != 8 || c[0] == "gate" || c[0].find_first_not_of("-: ") == std::string::npos) continue;
    rows.push_back({c[0], c[1], c[2], c[3], c[4], c[5], c[6], c[7], static_cast<int>(i + 1)});
  }
  return rows;
}

// Every gate marker of the sources, `// gate: <id>` in C++ (src/, bench/) and `* gate: <id>` in the
// ngspice decks (decks/), where a criterion is compared inside a .control: id -> "file:line".
std::map<std::string, std::string> gate_markers() {
  std::map<std::string, std::string> out;
  static const std::regex marker(R"((//|^\s*\*)\s*gate:\s*([a-z0-9_]+\.[a-z0-9_]+)\s*$)");
  for (auto* top : {"src", "bench", "decks"})
    for (auto& e : fs::recursive_directory_iterator(deck::project_dir() + "/" + top)) {
      const auto ext = e.path().extension();
      if (!e.is_regular_file() || (ext != ".cpp" && ext != ".h" && ext != ".control" && ext != ".sp")) continue;
      auto lines = split_lines(read_file(e.path().string()));
      for (size_t i = 0; i < lines.size(); ++i) {
        std::smatch m;
        if (std::regex_search(lines[i], m, marker)) {
          const std::string where = fmt::format("{}:{}", e.path().string(), i + 1);
          EXPECT_TRUE(out.emplace(m[2], where).second) << "gate " << m[2] << " marked twice: " << out[m[2]] << ", " << where;
        }
      }
    }
  return out;
}

// The bound constants of src/defaults.h (and the corner range) by name, with their values: a row whose
// code column names one must state that value first in its bound column.
const std::map<std::string, double>& bound_constants() {
  static const std::map<std::string, double> k = {
      {"defaults::kConstraintAccuracy_ps", defaults::kConstraintAccuracy_ps},
      {"defaults::kMaxDesignCycles", defaults::kMaxDesignCycles},
      {"defaults::kMinDesignCycles", defaults::kMinDesignCycles},
      {"defaults::kFitBoundPct", defaults::kFitBoundPct},
      {"defaults::kPlaybackBoundPct", defaults::kPlaybackBoundPct},
      {"defaults::kKitrefMedianBoundPct", defaults::kKitrefMedianBoundPct},
      {"defaults::kKitrefExtractedMedianBoundPct", defaults::kKitrefExtractedMedianBoundPct},
      {"defaults::kDividerBoundPct", defaults::kDividerBoundPct},
      {"defaults::kPowerBoundPct", defaults::kPowerBoundPct},
      {"defaults::kDesignBoundPct", defaults::kDesignBoundPct},
      {"defaults::kMaxFaultsMissed", defaults::kMaxFaultsMissed},
      {"defaults::kMaxStaWarnings", defaults::kMaxStaWarnings},
      {"defaults::kMaxContentErrors", defaults::kMaxContentErrors},
      {"defaults::kMaxKitrefFailedCells", defaults::kMaxKitrefFailedCells},
      {"defaults::kMaxDesignFunctionFails", defaults::kMaxDesignFunctionFails},
      {"defaults::kMaxDesignLimitViolations", defaults::kMaxDesignLimitViolations},
      {"defaults::kFaultsBaselinePass", defaults::kFaultsBaselinePass},
      {"defaults::kCheckBudget_s", defaults::kCheckBudget_s},
      {"defaults::kMaxTranPoints", defaults::kMaxTranPoints},
      {"defaults::kMaxBisectionTransients", defaults::kMaxBisectionTransients},
      {"defaults::kMaxIndexValues", defaults::kMaxIndexValues},
      {"defaults::kMaxXcheckMismatches", defaults::kMaxXcheckMismatches},
      {"defaults::kXcheckDelayPct", defaults::kXcheckDelayPct},
      {"defaults::kXcheckDelayPs", defaults::kXcheckDelayPs},
      {"defaults::kXcheckConstraintPs", defaults::kXcheckConstraintPs},
      {"defaults::kXcheckPulseWidthPct", defaults::kXcheckPulseWidthPct},
      {"defaults::kXcheckPulseWidthPs", defaults::kXcheckPulseWidthPs},
      {"defaults::kXcheckPowerPct", defaults::kXcheckPowerPct},
      {"defaults::kXcheckEnergyFj", defaults::kXcheckEnergyFj},
      {"defaults::kXcheckLeakagePct", defaults::kXcheckLeakagePct},
      {"defaults::kXcheckCapacitancePct", defaults::kXcheckCapacitancePct},
      {"defaults::kXcheckLimitPct", defaults::kXcheckLimitPct},
      {"defaults::kXcheckBiasPct", defaults::kXcheckBiasPct},
      {"kit::kTempMinC", kit::kTempMinC},
      {"kit::kTempMaxC", kit::kTempMaxC},
  };
  return k;
}

}  // namespace

TEST(GatesTable, EveryMarkedGateHasARowAndEveryRowItsMarker) {
  const auto rows = gate_rows();
  ASSERT_GT(rows.size(), 40u);
  const auto markers = gate_markers();
  std::set<std::string> ids;
  for (auto& r : rows) {
    EXPECT_TRUE(ids.insert(r.id).second) << "tests/gates.md:" << r.line << ": gate " << r.id << " has two rows";
    EXPECT_TRUE(markers.count(r.id)) << "tests/gates.md:" << r.line << ": gate " << r.id << " has no `// gate: " << r.id
                                     << "` marker in src/, bench/ or decks/";
  }
  for (auto& [id, where] : markers) EXPECT_TRUE(ids.count(id)) << where << ": gate " << id << " has no row in tests/gates.md";
}

TEST(GatesTable, EveryBoundConstantIsARowsBound) {
  const auto rows = gate_rows();
  // A bound constant of src/defaults.h that the table above does not know fails here: give it its row.
  static const std::regex decl(R"(inline constexpr \w+ (k(Max\w*|Min\w*|\w*Bound\w*|\w*Accuracy\w*|\w*Budget\w*|\w*Pass)) =)");
  for (auto& l : split_lines(read_file(deck::project_dir() + "/src/defaults.h"))) {
    std::smatch m;
    if (std::regex_search(l, m, decl)) {
      EXPECT_TRUE(bound_constants().count("defaults::" + m[1].str())) << "defaults.h bound " << m[1] << " not in this test's list";
    }
  }
  // The row that names a constant states its value among the numbers of its bound column.
  static const std::regex number(R"(-?[0-9]+(\.[0-9]+)?)");
  for (auto& [name, value] : bound_constants()) {
    const GateRow* row = nullptr;
    for (auto& r : rows)
      if (r.code.find(name) != std::string::npos) row = &r;
    if (!row) {
      ADD_FAILURE() << name << " is named by no row of tests/gates.md";
      continue;
    }
    bool stated = false;
    for (std::sregex_iterator it(row->bound.begin(), row->bound.end(), number), end; it != end; ++it)
      stated = stated || std::stod(it->str()) == value;
    EXPECT_TRUE(stated) << row->id << ": bound '" << row->bound << "' does not state " << name << " = " << value;
  }
}

TEST(GatesTable, SideKindAndTestNamesAreWellFormed) {
  static const std::set<std::string> sides = {"upper", "lower", "both", "range", "upper, strict", "lower, strict"};
  static const std::regex kind(R"(^(relative %|absolute (ps|fF|fJ|C|s|V|uA|W|tper|per unit)|count|flag|order)$)");
  static const std::regex past(R"(^Gate\w+\.\w+JustPast$)"), inside(R"(^Gate\w+\.\w+JustInside$)");
  for (auto& r : gate_rows()) {
    const std::string at = "tests/gates.md:" + std::to_string(r.line) + " " + r.id;
    EXPECT_TRUE(sides.count(r.side)) << at << ": side '" << r.side << "'";
    EXPECT_TRUE(std::regex_match(r.kind, kind)) << at << ": kind '" << r.kind << "'";
    EXPECT_FALSE(r.step.empty()) << at;
    EXPECT_TRUE(std::regex_match(r.past, past)) << at << ": just past '" << r.past << "'";
    EXPECT_TRUE(std::regex_match(r.inside, inside)) << at << ": just inside '" << r.inside << "'";
  }
}
