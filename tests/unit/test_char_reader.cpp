// The Liberty reader against the kit's shipped typ library: a value read by the reader equals the
// value this test reads from the file's text itself.
#include <gtest/gtest.h>

#include <fstream>
#include <sstream>

#include "kit/kit.h"
#include "liberty/reader.h"
#include "util/text.h"

using namespace ebcml;

namespace {

const std::string& lib_path() {
  static std::string p = kit::find_kit().stdcell_lib_dir() + "/sg13g2_stdcell_typ_1p20V_25C.lib";
  return p;
}

const liberty::LibertyFile& lib() {
  static auto f = liberty::LibertyFile::read(lib_path());
  return f;
}

// The k-th number of a quoted values row on 1-based line `n` of the file.
double number_on_line(int n, int k) {
  std::ifstream in(lib_path());
  std::string line;
  for (int i = 0; i < n; ++i) std::getline(in, line);
  auto q = line.find('"');
  std::stringstream ss(line.substr(q + 1));
  std::string tok;
  for (int i = 0; i <= k; ++i) std::getline(ss, tok, ',');
  return std::stod(trim(tok));
}

const liberty::RefTiming& timing(const std::string& cell, const std::string& pin, const std::string& related,
                                 const std::string& type) {
  static std::vector<liberty::RefTiming> keep;
  for (auto& t : lib().timings(cell, pin))
    if (t.related_pin == related && t.timing_type == type) {
      keep.push_back(t);
      return keep.back();
    }
  throw std::runtime_error("no timing");
}

}  // namespace

TEST(LibertyReader, UnitsComeFromTheHeader) {
  EXPECT_DOUBLE_EQ(lib().time_unit_s(), 1e-9);   // time_unit : "1ns"
  EXPECT_DOUBLE_EQ(lib().cap_unit_f(), 1e-12);   // capacitive_load_unit (1,pf)
}

TEST(LibertyReader, InverterCellRiseMatchesTheFileText) {
  const auto& t = timing("sg13g2_inv_1", "Y", "A", "combinational");
  EXPECT_EQ(t.timing_sense, "negative_unate");
  const auto& cr = t.tables.at("cell_rise");
  EXPECT_EQ(cr.variable_1, "input_net_transition");
  ASSERT_EQ(cr.table.values.size(), 7u);
  ASSERT_EQ(cr.table.values[0].size(), 7u);
  // sg13g2_stdcell_typ_1p20V_25C.lib (kit 0.1.4) line 16418: first values row of sg13g2_inv_1
  // Y/A cell_rise, "0.0205647, 0.0848969, 0.128137, ..." in ns.
  EXPECT_NEAR(cr.table.values[0][2], number_on_line(16418, 2) * 1e-9, 1e-18);
  EXPECT_NEAR(cr.table.index_2[6], 0.3e-12, 1e-20);  // 0.3 pF
}

TEST(LibertyReader, FlipFlopSetupTableKeepsItsTemplateOrientation) {
  const auto& t = timing("sg13g2_dfrbp_1", "D", "CLK", "setup_rising");
  const auto& rc = t.tables.at("rise_constraint");
  EXPECT_EQ(rc.variable_1, "constrained_pin_transition");
  EXPECT_EQ(rc.variable_2, "related_pin_transition");
  // line 9181: first values row of sg13g2_dfrbp_1 D setup_rising rise_constraint.
  EXPECT_NEAR(rc.table.values[0][1], number_on_line(9181, 1) * 1e-9, 1e-18);
  EXPECT_NEAR(rc.table.values[0][3], number_on_line(9181, 3) * 1e-9, 1e-18);  // negative in the file
  EXPECT_LT(rc.table.values[0][3], 0.0);
}

TEST(LibertyReader, PinCapacitanceInFarads) {
  auto c = lib().capacitance_f("sg13g2_inv_1", "A");
  ASSERT_TRUE(c.has_value());
  EXPECT_NEAR(*c, 0.00286745e-12, 1e-20);  // "capacitance : 0.00286745;" in pin (A) of sg13g2_inv_1
}
