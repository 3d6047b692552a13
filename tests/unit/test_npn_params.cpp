// npn13G2's VBIC parameters as read from the kit's files (src/kit/npn_params.h) are the ones
// ngspice uses: the depletion capacitances they give by eq. (1.9) match VBIC's own op values at the
// same biases; their forward transport gives the device's V_BE; and the parser reports what it
// cannot read, naming the file.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "fit/npn_check.h"
#include "kit/npn_params.h"
#include "kit/spice_expr.h"
#include "sizing/npn_ft.h"
#include "test_support.h"
#include "util/error.h"

using namespace ebcml;

TEST(SpiceExpr, KitExpressions) {
  kit::ParamTable v = {{"nx", 2.0}, {"vbic_cje", 1.5}, {"temper", 27.0}};
  EXPECT_DOUBLE_EQ(kit::eval_spice_expr("'8E-15*(Nx*0.25)**0.5*vbic_cje'", v, "x"), 8e-15 * std::sqrt(0.5) * 1.5);
  EXPECT_DOUBLE_EQ(kit::eval_spice_expr("2**3**2", v, "x"), 512.0);  // right associative
  EXPECT_DOUBLE_EQ(kit::eval_spice_expr("1+2*3-4/2", v, "x"), 5.0);
  EXPECT_DOUBLE_EQ(kit::eval_spice_expr("((temper+273)/300)", v, "x"), 1.0);
  EXPECT_DOUBLE_EQ(kit::eval_spice_expr("3u", v, "x"), 3e-6);
  try {
    kit::eval_spice_expr("2*foo", v, "model.lib:12");
    FAIL();
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("model.lib:12"), std::string::npos);
    EXPECT_NE(std::string(e.what()).find("unknown name 'foo'"), std::string::npos);
  }
}

TEST(NpnParams, MissingSectionNamesTheFile) {
  auto k = kit::find_kit();
  try {
    kit::read_npn_params(k.models_dir() + "/cornerHBT.lib", "hbt_nosuch", 25.0, 1.0);
    FAIL();
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("cornerHBT.lib: no section '.LIB hbt_nosuch'"), std::string::npos);
  }
}

TEST(NpnParams, CardMatchesVbicSmallSignal) {
  auto k = kit::find_kit();
  spice::Engine eng(k, cache::Cache(test::fresh_dir("npn-cache")));
  const auto& c = test::tt_corner();
  const auto q = kit::read_npn_params(k, c);
  // The corner's multipliers and Nx scaling reached the values: hbt_typ at Nx = 1 quarters cje.
  EXPECT_GT(q.re, 20.0);
  EXPECT_LT(q.cje, 4e-15);
  // Two biases below and one near the peak-f_T current (V_CB = 0.5 V, V_CE ~ 1.4 V).
  auto ft = sizing::measure_npn_ft(eng, c, 0.5, {0.2e-3, 1e-3, 1.5e-3, 2.5e-3, 4e-3});
  EXPECT_GT(ft.peak_ic_a, 1.5e-3);
  EXPECT_LT(ft.peak_ic_a, 4e-3);
  auto rows = fit::check_npn(q, ft, [&](double t) {
    return kit::read_npn_params(k.models_dir() + "/cornerHBT.lib", c.hbt, t, 1.0);
  });
  for (auto& r : rows) {
    if (r.ic_a > 3e-3) continue;  // the card's stated range
    EXPECT_LT(r.depletion_worst_pct(), 0.5) << "I_C " << r.ic_a;
  }
}

// The card's forward transport (VBIC's base charge with the knee and the Early terms, re, rb) gives
// npn13G2's V_BE at a collector current as ngspice does, over the current switch's range; the plain
// nf V_T ln(I_C (1 + I_C/ikf)/is) + re I_C misses by millivolts, and by a different amount at each
// current (the Early term q_de/ver grows with V_BE).
TEST(NpnParams, TransportGivesTheDevicesVbe) {
  auto k = kit::find_kit();
  spice::Engine eng(k, cache::Cache(test::fresh_dir("npn-vbe-cache")));
  const auto& c = test::tt_corner();
  const auto q = kit::read_npn_params(k, c);
  const auto m = eng.measure(test::render_case("npn_vbe.sp"), "npn_vbe");
  double plain_lo = 1, plain_hi = -1;
  for (double ic : {25e-6, 100e-6, 250e-6, 500e-6, 750e-6, 1000e-6}) {
    const double v = m.at(fmt::format("vbe_{:.0f}u", ic * 1e6));
    EXPECT_NEAR(q.transport(ic, 0.0).vbe_v, v, 0.05e-3) << "I_C " << ic;
    const double plain = q.vbe_v(ic * (1 + ic / q.ikf)) + q.re * ic - v;
    plain_lo = std::min(plain_lo, plain);
    plain_hi = std::max(plain_hi, plain);
  }
  EXPECT_LT(plain_hi, -2e-3);             // V_BE read low by millivolts without q_de/ver
  EXPECT_GT(plain_hi - plain_lo, 0.3e-3);  // and with the wrong slope
}
