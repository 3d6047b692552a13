// ebcml libcheck's checks on real OpenSTA and Yosys: the sample library (RC-shaped tables from
// sample_library.cpp, not characterisation data) passes all three; broken libraries fail the
// check that should catch them, with a line naming the file.
#include <algorithm>
#include <filesystem>
#include <regex>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "liberty/writer.h"
#include "sample_library.h"
#include "sta/libcheck.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;

namespace {

std::string lib_dir(const std::string& tag, const std::string& text) {
  std::string d = test::fresh_dir(tag);
  write_file_atomic(d + "/" + tag + ".lib", text);
  return d;
}

std::string drop_cells(liberty::Library lib, const std::vector<std::string>& names) {
  auto& cs = lib.cells;
  for (auto& n : names) cs.erase(std::remove_if(cs.begin(), cs.end(), [&](auto& c) { return c.name == n; }), cs.end());
  return liberty::write_library(lib);
}

const sta::LibCheck& only(const sta::LibcheckSummary& s) {
  EXPECT_EQ(s.libs.size(), 1u);
  return s.libs.at(0);
}

std::string work_root() { return test::fresh_dir("libcheck-work"); }

// What the content checks ask of every library and the writer test library does not carry (yet):
// limits and the stated constraint accuracy (its constraint tables are exact planes).
std::string with_limits_and_accuracy(std::string text) {
  text.insert(text.find("  delay_model : table_lookup;\n"),
              "  default_max_transition : 80;\n  default_max_capacitance : 20;\n");
  text.insert(text.find("/*\n") + 3, "  Constraint values are accurate to +-1 ps (exact planes).\n");
  return text;
}

}  // namespace

TEST(Libcheck, SampleLibraryPassesAllChecks) {
  auto lib = test::sample_library();
  int arcs = 0;
  for (auto& c : lib.cells)
    for (auto& p : c.pins) arcs += static_cast<int>(p.timing.size());
  std::string dir = lib_dir("sample", with_limits_and_accuracy(liberty::write_library(lib)));
  auto s = sta::check_dir(dir, work_root());
  auto& c = only(s);
  ASSERT_TRUE(s.ok()) << (c.errors.empty() ? (c.content.errors.empty() ? "" : c.content.errors.front().line)
                                           : c.errors.front());
  EXPECT_EQ(c.cells, static_cast<int>(lib.cells.size()));
  EXPECT_EQ(c.arcs, arcs);
  EXPECT_EQ(c.sta_warnings, 0);
  EXPECT_TRUE(c.yosys_ok);
  // 4 flip-flops at least; the counter's next-state logic needs more than 4 gates.
  EXPECT_GT(c.mapped_cells, 8);
  EXPECT_EQ(s.result_line(), fmt::format("RESULT libs=1 cells={} arcs={} sta_warnings=0 yosys_ok=1 "
                                         "c2q_model_worst_pct=na content_errors=0", lib.cells.size(), arcs));
  s.set_c2q_model_worst_pct(3.25);
  EXPECT_NE(s.result_line().find("c2q_model_worst_pct=3.25"), std::string::npos);
}

TEST(Libcheck, MissingRelatedPinFailsReadCheck) {
  std::string text = liberty::write_library(test::sample_library());
  auto at = text.find("        related_pin : \"A\";\n");
  ASSERT_NE(at, std::string::npos);
  text.erase(at, text.find('\n', at) - at + 1);
  auto s = sta::check_dir(lib_dir("norel", text), work_root());
  auto& c = only(s);
  EXPECT_FALSE(s.ok());
  EXPECT_GT(c.sta_warnings, 0);
  ASSERT_FALSE(c.errors.empty());
  EXPECT_TRUE(std::regex_search(c.errors[0], std::regex(R"(norel\.lib: OpenSTA read check: Warning.*related_pin)")))
      << c.errors[0];
  EXPECT_NE(s.result_line().find("sta_warnings=" + std::to_string(c.sta_warnings)), std::string::npos);
}

TEST(Libcheck, BadUnitFailsReadCheck) {
  std::string text = liberty::write_library(test::sample_library());
  text = std::regex_replace(text, std::regex(R"(time_unit : "1ps")"), R"(time_unit : "1pss")");
  auto s = sta::check_dir(lib_dir("badunit", text), work_root());
  ASSERT_FALSE(only(s).errors.empty());
  EXPECT_TRUE(std::regex_search(only(s).errors[0], std::regex(R"(badunit\.lib: OpenSTA read check: .*unit)")))
      << only(s).errors[0];
}

// OpenSTA reads these fine; ABC cannot map without a single-output inverter, dfflibmap without a
// flip-flop.
TEST(Libcheck, YosysCheckFailsWithoutInverterOrFlipFlop) {
  for (auto drop : {std::vector<std::string>{"scl_inv"}, std::vector<std::string>{"scl_dff"}}) {
    auto s = sta::check_dir(lib_dir("no_" + drop[0], drop_cells(test::sample_library(), drop)), work_root());
    auto& c = only(s);
    EXPECT_EQ(c.sta_warnings, 0);
    EXPECT_FALSE(c.yosys_ok);
    ASSERT_FALSE(c.errors.empty());
    EXPECT_TRUE(std::regex_search(c.errors[0], std::regex("no_" + drop[0] + R"(\.lib: Yosys mapping: )")))
        << c.errors[0];
    EXPECT_NE(s.result_line().find("yosys_ok=0"), std::string::npos);
    // The failed check's log is kept and named in the error.
    std::smatch m;
    ASSERT_TRUE(std::regex_search(c.errors[0], m, std::regex(R"(\(log (\S+)\)$)")));
    EXPECT_TRUE(std::filesystem::exists(m[1].str()));
  }
}

TEST(Libcheck, EmptyFolderIsAnError) {
  EXPECT_THROW(sta::check_dir(test::fresh_dir("libcheck-empty"), work_root()), Error);
}

TEST(Libcheck, ParsesToolReports) {
  const std::string annotated =
      "Delay type                        Total    Annotated   Annotated\n"
      "cell arcs                            43          41           2\n"
      "                                     94          92           2\n"
      "cell setup arcs                       4           4           0\n"
      "                                      8           8           0\n";
  EXPECT_EQ(sta::not_annotated_total(annotated), 2);
  EXPECT_EQ(sta::not_annotated_total("slack (MET)\n"), std::nullopt);
  const std::string cell =
      "Cell scl_dff\nLibrary x\n D input 2.00\n\nTiming arcs\n CK -> D\n  setup\n  ^ -> ^\n  ^ -> v\n"
      " CK -> Q\n  Reg Clk to Q\n  ^ -> ^\n";
  EXPECT_EQ(sta::count_report_cells(cell), 1);
  EXPECT_EQ(sta::count_report_arcs(cell), 2);
  EXPECT_EQ(sta::problem_lines("ok\nWarning 1243: x\nABC: Warning: y\nERROR: z\n").size(), 2u);
}
