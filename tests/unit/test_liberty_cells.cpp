// Our cell set through the characterisation engine to a Liberty library (src/char/liberty_run.h):
// scl_buf_r and scl_dlatch_r at tt on a 2x2 delay grid and one constraint point, biased by
// Sizer::bias like `ebcml liberty`. Physical properties, not numbers copied from the code: delay grows
// with load; the buffer's input capacitance sits within the book's own accuracy claim of eq. (6.13);
// the latch's setup and hold boundaries found by bisection flip the outcome within one resolution
// step; the written library reads in OpenSTA without a warning.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "cells/catalog.h"
#include "char/catalog_spec.h"
#include "char/constraint.h"
#include "char/corner_library.h"
#include "char/input_cap_model.h"
#include "char/liberty_run.h"
#include "char_test_support.h"
#include "liberty/writer.h"
#include "sta/c2q_sidecar.h"
#include "sta/tool_run.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;
using test::catalog;

namespace {

constexpr double kConstraintRes = 0.5e-12;

struct Run {
  std::unique_ptr<spice::Engine> eng;
  chr::LibertyRunOptions opt;
  chr::CornerRun run;
};

// One characterisation shared by the tests below (the expensive part: ~1 min on 2 cores).
Run& shared_run() {
  static Run r = [] {
    Run x;
    x.eng = test::fresh_engine("liberty-cells");
    auto& o = x.opt.char_opt;
    o = test::tt_options();
    o.transitions_s = {10e-12, 100e-12};
    o.loads_f = {0.0, 40e-15};
    o.constraint_clock_s = {60e-12};
    o.constraint_data_s = {60e-12};
    o.constraint_load_f = 30e-15;
    o.resolution_s = kConstraintRes;
    o.settle_s = 1.0e-9;  // as `ebcml liberty` (chr::library_run_options says why)
    o.settle_ohm = o.seq_settle_ohm = 15e3;
    x.opt.cells = {"scl_buf_r", "scl_dlatch_r"};
    x.opt.c2q_model = false;
    x.opt.step_check = false;
    x.run = chr::run_corner(*x.eng, test::tt_corner(), catalog(), x.opt);
    return x;
  }();
  return r;
}

const chr::CellRun& cell_run(const std::string& name) {
  for (auto& c : shared_run().run.cells)
    if (c.cell->name == name) return c;
  throw std::runtime_error("no run of " + name);
}

const liberty::Pin& pin(const liberty::Cell& c, const std::string& name) {
  for (auto& p : c.pins)
    if (p.name == name) return p;
  throw std::runtime_error("no pin " + name);
}


}  // namespace

TEST(LibertyCells, SpecCarriesLevelsBiasAndInverterSwap) {
  sizing::SizedPoint b;
  b.vswing_v = 0.6;
  b.params = {{"vbn", 0.5}, {"vbs", 0.45}};
  auto mux = chr::catalog_cell_spec(catalog().cell("scl_mux2_r"), test::tt_corner(), b);
  EXPECT_DOUBLE_EQ(mux.pin("A").levels->high_v, 1.2);
  EXPECT_DOUBLE_EQ(mux.pin("A").levels->low_v, 0.9);
  EXPECT_NEAR(mux.pin("S").levels->high_v, 0.9, 1e-12);  // lower level: 0.3 V below (cells.yaml)
  EXPECT_NEAR(mux.pin("S").levels->low_v, 0.6, 1e-12);
  EXPECT_DOUBLE_EQ(mux.bias_v.at("VBN"), 0.5);
  auto inv = chr::catalog_cell_spec(catalog().cell("scl_inv_r"), test::tt_corner(), b);
  EXPECT_EQ(inv.pin("Z").node_p, "Z_N");
  EXPECT_EQ(inv.functions.at("Z"), "!A");
  auto cml = chr::catalog_cell_spec(catalog().cell("cml_latch_p"), test::tt_corner(), b);
  EXPECT_DOUBLE_EQ(cml.supplies_v.at("VCC"), 2.5);
  EXPECT_DOUBLE_EQ(cml.bias_v.at("VBP"), 1.3);
  EXPECT_TRUE(cml.pin("CK").clock);
}

TEST(LibertyCells, GateAreaCountsEveryGateOnThePin) {
  const auto& xor2 = catalog().cell("scl_xor2_r");
  auto a = chr::pin_gate_area(xor2, "A");
  ASSERT_TRUE(a);
  EXPECT_EQ(a->gates, 2);  // A_P drives XMA1 and XMA3 (cells/scl_xor2_r.sp)
  EXPECT_NEAR(a->wl_m2, 2 * xor2.default_params.at("w_n") * xor2.default_params.at("l_n"), 1e-20);
  EXPECT_EQ(chr::pin_gate_area(xor2, "B")->gates, 1);
  EXPECT_FALSE(chr::pin_gate_area(catalog().cell("cml_latch_r"), "D"));  // npn bases: no eq. 6.13
}

TEST(LibertyCells, SidecarFeedsTheWorstValue) {
  std::string d = test::fresh_dir("c2q-sidecar");
  write_file_atomic(d + "/a.c2q", "# comment\nc2q_model_worst_pct 12.5\n");
  write_file_atomic(d + "/b.c2q", "c2q_model_worst_pct na\n");
  write_file_atomic(d + "/c.c2q", "c2q_model_worst_pct 30\n");
  EXPECT_EQ(sta::c2q_model_worst_pct({d + "/a.lib", d + "/b.lib"}), 12.5);
  EXPECT_EQ(sta::c2q_model_worst_pct({d + "/a.lib", d + "/c.lib", d + "/none.lib"}), 30.0);
  EXPECT_FALSE(sta::c2q_model_worst_pct({d + "/b.lib"}));
  write_file_atomic(d + "/bad.c2q", "worst 3\n");
  EXPECT_THROW(sta::c2q_model_worst_pct({d + "/bad.lib"}), Error);
}

TEST(LibertyCells, BufferDelayGrowsWithLoadAndInputCapMatchesEq613) {
  const auto& cr = cell_run("scl_buf_r");
  ASSERT_TRUE(cr.error.empty()) << cr.error;
  const auto& z = pin(cr.result.cell, "Z");
  ASSERT_EQ(z.timing.size(), 1u);
  for (auto* t : {&z.timing[0].cell_rise, &z.timing[0].cell_fall, &z.timing[0].rise_transition,
                  &z.timing[0].fall_transition})
    for (auto& row : (*t)->values) {
      EXPECT_GT(row[0], 5e-12);
      EXPECT_GT(row[1], row[0] + 10e-12);  // 40 fF through R_D ~ 1.5 kOhm: tens of ps more
    }
  // Book §6.5: eq. (6.13) "is always within 15 % of the simulated value".
  const double cox = shared_run().run.cox_f_per_m2;
  EXPECT_GT(cox, 5e-3);  // F/m^2 of a ~2 nm oxide: 5..20 fF/um^2
  EXPECT_LT(cox, 20e-3);
  auto g = cr.gate.at("A");
  ASSERT_TRUE(g);
  const double pred = chr::eq613_input_cap_f(*g, cox);
  const double meas = pin(cr.result.cell, "A").capacitance_f;
  EXPECT_GT(meas / pred, 0.85) << meas << " vs " << pred;
  EXPECT_LT(meas / pred, 1.15) << meas << " vs " << pred;
}

TEST(LibertyCells, LatchSetupAndHoldFlipWithinOneResolutionStep) {
  auto& sr = shared_run();
  const auto& cr = cell_run("scl_dlatch_r");
  ASSERT_TRUE(cr.error.empty()) << cr.error;
  // Clock-to-Q grows with load too.
  for (auto& p : cr.result.cell.pins)
    for (auto& a : p.timing)
      if (a.timing_type == "rising_edge") {
        for (auto& row : a.cell_rise->values) EXPECT_GT(row[1], row[0]);
      }
  auto spec = chr::catalog_cell_spec(*cr.cell, test::tt_corner(), cr.bias);
  const auto& o = sr.opt.char_opt;
  ASSERT_EQ(cr.result.constraints.size(), 4u);  // setup/hold x data rise/fall
  for (auto& t : cr.result.constraints) {
    if (!t.data_rise) continue;
    const bool setup = t.timing_type == "setup_falling";
    ASSERT_TRUE(setup || t.timing_type == "hold_falling") << t.timing_type;
    const double v = t.passfail.values[0][0], w = t.passfail_width.values[0][0];
    EXPECT_GT(w, 0.0);
    EXPECT_LE(w, kConstraintRes);
    // The 10 % criterion is stricter than pass-fail.
    EXPECT_GE(t.pushout.values[0][0], v - kConstraintRes);
    // Data offsets (data minus clock): setup = -offset, hold = +offset; failing lies towards the
    // edge (setup: later data; hold: earlier data).
    const double pass_off = setup ? -v : v;
    const double to_fail = setup ? 1 : -1;
    const double fail_off = pass_off + to_fail * w;
    chr::ConstraintJob job{setup ? chr::Check::Setup : chr::Check::Hold, true, 0};
    auto q = test::probe(*sr.eng, spec, job, o,
                   {pass_off - 300e-12 * to_fail, pass_off + 300e-12 * to_fail, pass_off - to_fail * kConstraintRes, pass_off,
                    fail_off, fail_off + to_fail * kConstraintRes});
    const double q_pass = q[0], q_fail = q[1];  // far on each side
    ASSERT_GT(std::abs(q_pass - q_fail), 0.3) << "no full swing between the far probes";
    auto passes = [&](double x) { return std::abs(x - q_pass) < 0.1 * std::abs(q_fail - q_pass); };
    EXPECT_TRUE(passes(q[2])) << t.timing_type << " Q=" << q[2];
    EXPECT_TRUE(passes(q[3])) << t.timing_type << " Q=" << q[3];
    EXPECT_FALSE(passes(q[4])) << t.timing_type << " Q=" << q[4];
    EXPECT_FALSE(passes(q[5])) << t.timing_type << " Q=" << q[5];
  }
}

TEST(LibertyCells, WrittenLibraryReadsInOpenStaWithoutWarning) {
  auto& sr = shared_run();
  auto lib = chr::corner_library(sr.run);
  ASSERT_EQ(lib.cells.size(), 2u);
  std::string dir = test::fresh_dir("liberty-cells-lib");
  std::string path = dir + "/ebcml_tt_1p20V_25C.lib";
  liberty::write_library_file(lib, path);
  auto r = sta::run_sta(deck::project_dir() + "/tcl/read_check.tcl", {{"EBCML_LIB", path}});
  EXPECT_TRUE(r.ok()) << r.first_problem();
  EXPECT_NE(r.output.find("scl_dlatch_r"), std::string::npos);
  EXPECT_NE(r.output.find("scl_buf_r"), std::string::npos);
}
