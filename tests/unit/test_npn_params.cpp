// npn13G2's VBIC parameters as read from the kit's files (src/kit/npn_params.h) are the ones
// ngspice uses: the depletion capacitances they give by eq. (1.9) match VBIC's own op values at the
// same biases; and the parser reports what it cannot read, naming the file.
#include <gtest/gtest.h>

#include <cmath>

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
