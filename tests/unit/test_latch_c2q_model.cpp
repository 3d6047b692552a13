// The SCL latch model's inputs (src/char/latch_c2q_model.h, book §6.5 eq. 6.14), measured on
// scl_dlatch_r at tt:
// - the MUX equally designed: sized with the latch netlist's finger width, scl_mux2_r lands on the
//   latch's W_n; with the sizer's one-finger layout it is another design;
// - the extension itself: the equally designed MUX at CL = 0 plus 0.69 R_D (CL + C_input + C_gd)
//   gives the latch's clock-to-Q; without the hold pair's extra C_gd it falls short.
#include <gtest/gtest.h>

#include <cmath>

#include "cells/catalog.h"
#include "char/latch_c2q_model.h"
#include "char/liberty_run.h"
#include "char_test_support.h"
#include "sizing/sizer.h"

using namespace ebcml;
using test::catalog;

TEST(LatchC2qModel, FingeredSizingIsTheLatchsDesign) {
  auto eng = test::fresh_engine("c2q-sizing");
  const auto& latch = catalog().cell("scl_dlatch_r");
  const double w_latch = latch.default_params.at("w_n");
  cells::Cell mux = catalog().cell("scl_mux2_r");
  const sizing::Target t{mux.family.iss_a, mux.family.vswing_v, mux.family.av};
  const double w_one = sizing::Sizer(*eng, test::tt_corner(), mux).size({t}).front().params.at("w_n");
  mux.finger_w_m = chr::latch_finger_w_m(latch);
  const auto fingered = sizing::Sizer(*eng, test::tt_corner(), mux).size({t}).front();
  const double w_fingered = fingered.params.at("w_n");
  EXPECT_NEAR(fingered.params.at("ng_n"), w_fingered / mux.finger_w_m, 1e-9);
  // Narrow fingers carry less g_m per width: the gain needs the wider pair the netlist has.
  EXPECT_NEAR(w_fingered / w_latch, 1.0, 0.07) << w_fingered;
  EXPECT_LT(w_one / w_latch, 0.9) << w_one;
}

TEST(LatchC2qModel, ExtensionWithTheHoldPairsGateDrainCapacitance) {
  auto eng = test::fresh_engine("c2q-extension");
  const auto& k = test::tt_corner();
  auto o = chr::library_run_options(k, chr::LibraryGrids{}, 2);
  o.cells = {"scl_dlatch_r"};
  o.family_grids.clear();  // the grids below
  o.char_opt.transitions_s = {5e-12};
  o.char_opt.loads_f = {0.0, 50e-15};
  o.char_opt.constraints = false;
  o.char_opt.pulse_width = false;  // nor min_pulse_width (a two-phase chain of the latch: 4/5 of the run)
  o.c2q_model = false;  // the fitted MUX is not needed for the extension alone
  o.step_check = false;
  auto run = chr::run_corner(*eng, k, catalog(), o);
  ASSERT_EQ(run.cells.size(), 1u);
  const auto& cr = run.cells[0];
  ASSERT_TRUE(cr.error.empty()) << cr.error;
  const auto& latch = *cr.cell;
  const liberty::TimingArc* ck = nullptr;
  for (auto& p : cr.result.cell.pins)
    for (auto& a : p.timing)
      if (a.related_pin == "CK" && a.timing_type == "rising_edge") ck = &a;
  ASSERT_TRUE(ck && ck->cell_rise && ck->cell_fall);

  cells::Cell mux = catalog().cell("scl_mux2_r");
  mux.finger_w_m = chr::latch_finger_w_m(latch);
  const double iss = cr.bias.target.iss_a, vsw = cr.bias.vswing_v;
  const double c_in = chr::pin_cap(cr.result.cell, "D");
  const double c_gd = chr::measure_hold_cgd_f(*eng, k, latch, iss, vsw);
  // PSP's overlap dominates: ~0.4 fF per um of W_n, a third of the D pin's capacitance.
  EXPECT_GT(c_gd / latch.default_params.at("w_n"), 0.3e-15 / 1e-6);
  EXPECT_LT(c_gd / latch.default_params.at("w_n"), 0.6e-15 / 1e-6);
  const double mux0 = chr::measure_equal_mux_s(*eng, k, mux, latch, cr.bias, "S");
  const double r_d = vsw / (2 * iss);
  for (size_t j = 0; j < ck->cell_rise->index_2.size(); ++j) {
    const double cl = ck->cell_rise->index_2[j];
    const double measured = 0.5 * (ck->cell_rise->values[0][j] + ck->cell_fall->values[0][j]);
    const double with_cgd = mux0 + 0.69 * r_d * (cl + c_in + c_gd);
    const double without = mux0 + 0.69 * r_d * (cl + c_in);
    EXPECT_NEAR(with_cgd / measured, 1.0, 0.04) << "CL " << cl;
    EXPECT_LT(without / measured, 0.96) << "CL " << cl;
  }
}
