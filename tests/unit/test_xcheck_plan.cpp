// What the independent check reads from a library before it runs anything (xcheck/bench.h,
// xcheck/plan.h), on the committed sample: the bias and levels each cell's testbench gets are the ones
// the file states, every table is read at its smallest corner, its middle and its largest corner, and
// the plan covers at least ten entry types. No ngspice runs here.
#include <algorithm>
#include <filesystem>
#include <map>
#include <regex>
#include <set>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "cells/catalog.h"
#include "deck/render.h"
#include "kit/corner.h"
#include "liberty/reader.h"
#include "util/error.h"
#include "util/text.h"
#include "xcheck/bench.h"
#include "xcheck/plan.h"

using namespace ebcml;

namespace {

const std::string& sample() {
  static const std::string p = deck::project_dir() + "/samples/ebcml_tt_1p20V_25C.lib";
  return p;
}

const liberty::LibertyFile& sample_lib() {
  static const auto lib = liberty::LibertyFile::read(sample());
  return lib;
}

struct Fixture {
  cells::Catalog catalog = cells::load_catalog(cells::default_catalog_path());
  std::vector<kit::Corner> corners = kit::load_corners(deck::project_dir() + "/corners.yaml");
};

}  // namespace

TEST(XcheckBench, BiasAndLevelsAreTheOnesTheLibraryStates) {
  Fixture f;
  const auto benches = xcheck::read_benches(sample_lib(), f.catalog, f.corners);
  const std::string text = read_file(sample());
  ASSERT_FALSE(benches.empty());
  for (auto& b : benches) {
    SCOPED_TRACE(b.cell->name);
    // the cell's own comment, read here with a pattern of the test's
    const auto at = text.find(fmt::format("cell ({})", b.cell->name));
    ASSERT_NE(at, std::string::npos);
    std::smatch m;
    const std::string head = text.substr(at, 400);
    ASSERT_TRUE(std::regex_search(head, m, std::regex(R"(VBN = ([0-9.]+) V)")));
    EXPECT_DOUBLE_EQ(b.vbn_v, std::stod(m[1]));
    ASSERT_TRUE(std::regex_search(head, m, std::regex(R"(Vswing = ([0-9.]+) V)")));
    EXPECT_DOUBLE_EQ(b.vswing_v, std::stod(m[1]));
    EXPECT_EQ(b.corner.name, "tt_1p20V_25C");
    EXPECT_DOUBLE_EQ(b.vsup_v, b.cell->bipolar() ? 2.5 : 1.2);  // the sample's voltage_map
    EXPECT_DOUBLE_EQ(b.constraint_load_f, 30e-15);               // its header: "load 30 fF per output side"
    EXPECT_EQ(b.chain_stages, 6);                                 // "chain of the latch itself, 6 like latches"
    EXPECT_DOUBLE_EQ(b.constraint_accuracy_s, 2e-12);            // "accurate to +-2 ps"
    EXPECT_NEAR(b.settle_s(0), std::max(1.0, b.rd_ohm() / 2e3) * 1e-9, 1e-18);  // "1 ns + 15 kOhm x load ... R_D / 2 kOhm"
    for (auto& [pin, l] : b.inputs) {
      const double shift = b.cell->input_levels.at(pin) == "lower" ? 0.3 : 0.0;  // header: "sit 0.3 V lower"
      EXPECT_NEAR(l.hi_v, b.vsup_v - shift, 1e-12) << pin;
      EXPECT_NEAR(l.hi_v - l.lo_v, b.vswing_v / 2, 1e-12) << pin;
    }
    const auto v = b.vars();
    EXPECT_NE(v.at("dut").find(b.cell->subckt), std::string::npos);
    EXPECT_NE(v.at("bias").find(fmt::format("VBN vbn 0 {}", b.vbn_v)), std::string::npos);
  }
}

TEST(XcheckBench, AnInverterIsTheBufferWithItsOutputsSwapped) {
  Fixture f;
  for (auto& b : xcheck::read_benches(sample_lib(), f.catalog, f.corners))
    if (b.cell->name == "scl_inv_r") {
      EXPECT_NE(b.vars().at("dut").find("a_p a_n z_n z_p"), std::string::npos) << b.vars().at("dut");
      return;
    }
  FAIL() << "no scl_inv_r in the sample";
}

TEST(XcheckBench, ACellTheCatalogDoesNotKnowIsNamed) {
  Fixture f;
  const auto dir = std::filesystem::temp_directory_path() / fmt::format("ebcml-xcheck-plan-{}", ::getpid());
  std::filesystem::create_directories(dir);
  const std::string lib = (dir / "nocell.lib").string();
  write_file_atomic(lib, std::regex_replace(read_file(sample()), std::regex("scl_buf_r"), "scl_nocell"));
  try {
    xcheck::read_benches(liberty::LibertyFile::read(lib), f.catalog, f.corners);
    FAIL() << "no error";
  } catch (const Error& e) {
    const std::string w = e.what();
    EXPECT_NE(w.find(lib), std::string::npos) << w;
    EXPECT_NE(w.find("scl_nocell"), std::string::npos) << w;
  }
  std::filesystem::remove_all(dir);
}

TEST(XcheckPlan, EveryTableIsReadAtItsCornersAndMiddle) {
  Fixture f;
  const auto plan = xcheck::plan_library(sample_lib(), xcheck::read_benches(sample_lib(), f.catalog, f.corners));
  std::set<std::string> types;
  for (auto& e : plan.entries) types.insert(e.type);
  EXPECT_GE(types.size(), 10u);
  // scl_buf_r's delay tables are 11 x 8 (the sample's delay_template_11x8)
  for (auto* pos : {"[0][0]", "[5][4]", "[10][7]"})
    for (auto* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"}) {
      int n = 0;
      for (auto& e : plan.entries)
        if (e.cell == "scl_buf_r" && e.where.find(std::string(table) + pos) != std::string::npos) ++n;
      EXPECT_EQ(n, 1) << table << pos;
    }
  // scl_dff_r's setup is 4 x 4, its min_pulse_width 8 long (high and low)
  for (auto* w : {"setup_rising: rise_constraint[0][0]", "setup_rising: fall_constraint[2][2]",
                  "setup_rising: rise_constraint[3][3]", "min_pulse_width: rise_constraint[4]",
                  "min_pulse_width: fall_constraint[7]"}) {
    int n = 0;
    for (auto& e : plan.entries)
      if (e.cell == "scl_dff_r" && e.where.find(w) != std::string::npos) ++n;
    EXPECT_EQ(n, 1) << w;
  }
}

TEST(XcheckPlan, EntriesOfOneEdgeShareItsRun) {
  Fixture f;
  const auto plan = xcheck::plan_library(sample_lib(), xcheck::read_benches(sample_lib(), f.catalog, f.corners));
  std::map<std::string, std::vector<std::string>> by;
  for (auto& e : plan.entries)
    if (e.cell == "scl_buf_r") by[e.where.substr(e.where.find(':') + 2)] = e.probes;
  ASSERT_TRUE(by.count("cell_rise[5][4] (160 ps, 100 fF)")) << "no such entry";
  EXPECT_EQ(by["cell_rise[5][4] (160 ps, 100 fF)"], by["rise_transition[5][4] (160 ps, 100 fF)"]);
  std::set<std::string> keys;
  for (auto& p : plan.probes) EXPECT_TRUE(keys.insert(p.key()).second) << p.key();
}

TEST(XcheckPlan, WhenIsAConjunctionOfPinLiterals) {
  const auto s = xcheck::when_state("!D&CK", "t");
  EXPECT_EQ(s, (std::map<std::string, int>{{"CK", 1}, {"D", 0}}));
  EXPECT_THROW(xcheck::when_state("A|B", "t"), Error);
  EXPECT_THROW(xcheck::when_state("A&", "t"), Error);
}
