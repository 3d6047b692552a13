// Book §7.3 sizing on the kit, checked by ngspice: the sized cell meets its swing and gain, the
// regions follow Table 7.1, and the cell catalog refuses malformed input.
#include <cmath>
#include <filesystem>
#include <fstream>

#include <gtest/gtest.h>

#include "cells/catalog.h"
#include "sizing/sizer.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;
using test::catalog;

namespace {

spice::Engine& sizing_engine() {
  static spice::Engine eng(kit::find_kit(), cache::Cache(test::fresh_dir("sizing-cache")));
  return eng;
}

}  // namespace

TEST(Catalog, EveryCellHasItsNetlistPortsAndPins) {
  const auto& cat = catalog();
  EXPECT_EQ(cat.cells.size(), 19u);  // 7 kinds + AND2 in two load variants, two inverter entries, scl_ls_r
  for (auto& c : cat.cells) {
    EXPECT_TRUE(std::filesystem::exists(c.netlist)) << c.name;
    EXPECT_FALSE(c.outputs.empty()) << c.name;
    EXPECT_FALSE(c.inputs.empty()) << c.name;
  }
  EXPECT_TRUE(cat.cell("scl_inv_p").swap_outputs);
  EXPECT_EQ(cat.cell("scl_inv_p").netlist, cat.cell("scl_buf_p").netlist);
}

TEST(Catalog, MalformedNetlistMissingPinAndMissingNetlistAreErrors) {
  std::string dir = test::fresh_dir("catalog-bad");
  auto expect_error = [&](const std::string& yaml, const std::string& netlist, const std::string& needle) {
    std::ofstream(dir + "/cells.yaml") << yaml;
    if (!netlist.empty()) std::ofstream(dir + "/x.sp") << netlist;
    try {
      cells::load_catalog(dir + "/cells.yaml");
      ADD_FAILURE() << "no error for " << needle;
    } catch (const Error& e) {
      EXPECT_NE(std::string(e.what()).find(needle), std::string::npos) << e.what();
      EXPECT_EQ(std::string(e.what()).find('\n'), std::string::npos);
    }
  };
  const std::string fam =
      "families:\n  scl: {supply: VDD, vswing_v: 0.6, av: 2, nm_v: 0.13, level_shift_v: 0.3, iss_a: 2e-4, reason: r}\n";
  const std::string cell =
      "cells:\n  x: {kind: scl_buf, family: scl, load: pmos, netlist: x.sp, ports: [A_P, A_N, Z_P, Z_N, VDD, VSS, VBN],"
      " pins: {A: upper}, outputs: {Z: \"A\"}, tail: [xt]}\n";
  const std::string good = ".subckt x A_P A_N Z_P Z_N VDD VSS VBN w=1u\nM1 Z_N A_P S VSS n w={w}\n.ends x\n";
  expect_error(fam + cell, ".subckt x A_P A_N Z_P Z_N VDD VSS VBN\nM1 Z_N A_P S VSS n\n", "has no .ends");
  expect_error(fam + cell, ".subckt x A_P Z_P Z_N VDD VSS VBN\nM1 Z_N A_P S VSS n\n.ends\n", "differ from cells.yaml");
  expect_error(fam + cell, "+ w=1\n.subckt x A_P A_N Z_P Z_N VDD VSS VBN\n.ends\n", "continuation line before");
  std::string missing_pin = cell;
  missing_pin.replace(missing_pin.find("A: upper"), 8, "A: upper, B: lower");
  expect_error(fam + missing_pin, good, "pin B has no port B_P");
  std::string no_netlist = cell;
  no_netlist.replace(no_netlist.find("x.sp"), 4, "none.sp");
  expect_error(fam + no_netlist, good, "none.sp does not exist");
  std::string own_av = cell;
  own_av.replace(own_av.find("tail: [xt]"), 10, "tail: [xt], av: 1.5");
  expect_error(fam + own_av, good, "cell x: missing 'av_reason'");
}

TEST(Sizing, BufferMeetsSwingAndGainInEachRegion) {
  const auto& cell = catalog().cell("scl_buf_r");
  sizing::Sizer sizer(sizing_engine(), test::tt_corner(), cell);
  auto lim = sizer.limits(0.6, 2.0);
  // Table 7.1: I_LOW < I_HIGH (eq. 7.24).
  ASSERT_LT(lim.i_low_a, lim.i_high_a);
  std::vector<sizing::Target> t = {{lim.i_low_a * 0.5, 0.6, 2.0},
                                   {std::sqrt(lim.i_low_a * lim.i_high_a), 0.6, 2.0},
                                   {lim.i_high_a * 1.5, 0.6, 2.0}};
  auto pts = sizer.size(t);
  EXPECT_EQ(pts[0].region, sizing::Region::L);
  EXPECT_EQ(pts[1].region, sizing::Region::M);
  EXPECT_EQ(pts[2].region, sizing::Region::H);
  for (auto& p : pts) {
    EXPECT_NEAR(p.vswing_v, 0.6, 0.006) << p.target.iss_a;  // acceptance: 1 %
    EXPECT_NEAR(p.iss_a, p.target.iss_a, 0.01 * p.target.iss_a);
  }
  // Region L keeps W_n minimum (eq. 7.23a), so its gain is above the target; M and H meet it (3 %).
  EXPECT_DOUBLE_EQ(pts[0].params.at("w_n"), sizing::kWmin);
  EXPECT_GT(pts[0].av, 2.0);
  EXPECT_NEAR(pts[1].av, 2.0, 0.06);
  EXPECT_NEAR(pts[2].av, 2.0, 0.06);
  // Region H grows the load in width at minimum length (rppd: its minimum length).
  EXPECT_DOUBLE_EQ(pts[2].params.at("l_r"), sizing::kRppdLmin);
  EXPECT_GT(pts[2].params.at("w_r"), sizing::kRppdW);
}

TEST(Sizing, PmosLoadFollowsTable71) {
  const auto& cell = catalog().cell("scl_buf_p");
  sizing::Sizer sizer(sizing_engine(), test::tt_corner(), cell);
  auto lim = sizer.limits(0.6, 2.0);
  auto pts = sizer.size({{lim.i_high_a * 0.5, 0.6, 2.0}, {lim.i_high_a * 4, 0.6, 2.0}});
  // M: W_p = W_min, L_p grown (eq. 7.22a); H: L_p = L_min, W_p grown (eq. 7.22b).
  EXPECT_DOUBLE_EQ(pts[0].params.at("w_p"), sizing::kWmin);
  EXPECT_GT(pts[0].params.at("l_p"), sizing::kLmin);
  EXPECT_DOUBLE_EQ(pts[1].params.at("l_p"), sizing::kLmin);
  EXPECT_GT(pts[1].params.at("w_p"), sizing::kWmin);
  for (auto& p : pts) {
    EXPECT_NEAR(p.vswing_v, 0.6, 0.006);
    EXPECT_NEAR(p.av, 2.0, 0.06);
  }
}
