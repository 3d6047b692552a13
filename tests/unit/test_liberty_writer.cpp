// Liberty writer: unit conversion, templates, refusals, and OpenSTA reading the result with no
// warning. Table values come from the RC shape of sample_library.cpp (writer tests, not
// characterisation).
#include <cmath>
#include <regex>

#include <gtest/gtest.h>

#include "liberty/writer.h"
#include "sample_library.h"
#include "sta/libcheck.h"
#include "sta/tool_run.h"
#include "test_support.h"
#include "deck/render.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;
using namespace ebcml::liberty;

namespace {

// One buffer with one arc; every SI value is one library unit (1 ps, 1 fF, 1 nW).
Library unit_library() {
  Library lib;
  lib.name = "unit_lib";
  lib.corner = "tt_1p20V_25C";
  lib.voltage_map = {{"VDD", 1.2}, {"VSS", 0.0}};
  Cell c;
  c.name = "buf1";
  c.area_um2 = 3.5;
  c.leakage_power_w = 1e-9;
  c.pg_pins = {{"VDD", "VDD", "primary_power"}, {"VSS", "VSS", "primary_ground"}};
  Pin a{"A", "input", 1e-15};
  Pin z{"Z", "output", 0.0};
  z.function = "A";
  z.max_capacitance_f = 1e-15;
  TimingArc arc;
  arc.related_pin = "A";
  arc.timing_type = "combinational";
  arc.timing_sense = "positive_unate";
  arc.cell_rise = Table{{1e-12, 2e-12}, {1e-15, 4e-15}, {{1e-12, 3e-19}, {2.5e-12, 1234567.0e-12}}};
  z.timing = {arc};
  c.pins = {a, z};
  lib.cells = {c};
  return lib;
}

bool contains(const std::string& text, const std::string& pattern) { return std::regex_search(text, std::regex(pattern)); }

}  // namespace

TEST(LibertyWriter, ConvertsSiToLibraryUnits) {
  std::string t = write_library(unit_library());
  EXPECT_TRUE(contains(t, R"(pin \(A\) \{\n\s+direction : input;\n\s+capacitance : 1;)")) << t;  // 1e-15 F -> 1 fF
  EXPECT_TRUE(contains(t, R"(max_capacitance : 1;)"));
  EXPECT_TRUE(contains(t, R"(cell_leakage_power : 1;)"));                                      // 1e-9 W -> 1 nW
  EXPECT_TRUE(contains(t, R"(index_1 \("1, 2"\);)"));                                          // s -> ps
  EXPECT_TRUE(contains(t, R"(index_2 \("1, 4"\);)"));                                          // F -> fF
  // 1e-12 s -> 1; 3e-19 s stays nonzero (3e-07 ps); 1234567 ps keeps six significant digits.
  EXPECT_TRUE(contains(t, R"(values \("1, 3e-07", \\\n\s+"2.5, 1.23457e\+06"\);)")) << t;
  EXPECT_TRUE(contains(t, R"(time_unit : "1ps";)"));
  EXPECT_TRUE(contains(t, R"(capacitive_load_unit \(1,ff\);)"));
  EXPECT_TRUE(contains(t, R"(leakage_power_unit : "1nW";)"));
  EXPECT_TRUE(contains(t, R"(operating_conditions \(tt_1p20V_25C\))"));
}

TEST(LibertyWriter, TemplatesAreTheGridsUsed) {
  Library lib = unit_library();
  auto& arcs = lib.cells[0].pins[1].timing;
  arcs.push_back(arcs[0]);
  arcs.back().cell_rise->index_2 = {1e-15, 8e-15};  // same 2x2 shape, other grid: its own template
  std::string t = write_library(lib);
  EXPECT_TRUE(contains(t, R"(lu_table_template \(delay_template_2x2\) \{[^}]*index_2 \("1, 4"\);)")) << t;
  EXPECT_TRUE(contains(t, R"(lu_table_template \(delay_template_2x2_2\) \{[^}]*index_2 \("1, 8"\);)")) << t;
  EXPECT_TRUE(contains(t, R"(cell_rise \(delay_template_2x2_2\) \{\n\s+index_1 \("1, 2"\);\n\s+index_2 \("1, 8"\);)"));
  EXPECT_FALSE(contains(t, "constraint_template"));  // no constraint table in this library
}

TEST(LibertyWriter, RefusesBadValues) {
  Library lib = unit_library();
  lib.cells[0].pins[1].timing[0].cell_rise->values[0][1] = std::nan("");
  try {
    write_library(lib);
    FAIL() << "NaN written";
  } catch (const Error& e) {
    EXPECT_TRUE(contains(e.what(), "cell buf1 pin Z arc from A cell_rise: value is not finite")) << e.what();
  }
  lib = unit_library();
  lib.cells[0].pins[1].timing[0].cell_rise->values.pop_back();
  EXPECT_THROW(write_library(lib), Error);
  lib = unit_library();
  lib.cells[0].pins[1].timing[0].related_pin.clear();
  EXPECT_THROW(write_library(lib), Error);
  lib = unit_library();
  lib.cells[0].pg_pins[0].voltage_name = "VCC";  // not in voltage_map
  EXPECT_THROW(write_library(lib), Error);
}

TEST(LibertyWriter, CommentsCannotCloseEarly) {
  Library lib = unit_library();
  lib.header_comments = {"criteria */ library (evil) {"};
  lib.cells[0].notes["Iss"] = "100uA */";
  std::string t = write_library(lib);
  EXPECT_EQ(t.find("*/ library (evil)"), std::string::npos);
  EXPECT_NE(t.find("/* Iss = 100uA * / */"), std::string::npos);
}

// The sample library (same cells, groups and supplies as the real one) read by the real OpenSTA.
TEST(LibertyWriter, OpenStaReadsSampleWithNoWarning) {
  Library lib = test::sample_library();
  std::string path = test::fresh_dir("libwriter") + "/sample.lib";
  write_library_file(lib, path);
  auto r = sta::run_sta(deck::project_dir() + "/tcl/read_check.tcl", {{"EBCML_LIB", path}});
  EXPECT_EQ(r.exit_code, 0) << r.output;
  EXPECT_TRUE(r.problems.empty()) << r.first_problem();
  int arcs = 0;
  for (auto& c : lib.cells)
    for (auto& p : c.pins) arcs += static_cast<int>(p.timing.size());
  EXPECT_EQ(sta::count_report_cells(r.output), static_cast<int>(lib.cells.size())) << r.output;
  EXPECT_EQ(sta::count_report_arcs(r.output), arcs) << r.output;
  // OpenSTA sees the function and the supplies as written.
  EXPECT_NE(r.output.find("Z output function=(A*!S)+(B*S)"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find(" VCC power"), std::string::npos);
}
