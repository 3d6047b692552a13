// The npn13G2 current switch's DC transfer with the kit card's resistances, high injection and
// self-heating (src/nm/bipolar_dc.h): it is the book's ideal curve when those vanish, and it
// predicts the gain and noise margin the DC sweep of the real latch (held transparent) measures.
#include <gtest/gtest.h>

#include "cells/catalog.h"
#include "kit/npn_params.h"
#include "nm/bipolar_dc.h"
#include "nm/cell_dc_nm.h"
#include "nm/noise_margin.h"
#include "sizing/sizer.h"
#include "test_support.h"

using namespace ebcml;

// The transfer with the card's additions (nm/bipolar_dc.h) falls back to the book's ideal curve
// when they vanish: no resistance, no high-injection knee, no self-heating, nf = 1.
TEST(BipolarDc, IdealLimitIsTheBookCurve) {
  kit::NpnParams q;
  q.temp_c = 25;
  q.nf = 1;
  q.is = 1e-17;
  q.ibei = 1e-30;
  q.nei = 1;
  q.iben = 0;
  q.nen = 2;
  q.ikf = 1e12;
  q.rth = 0;
  auto card_at = [&](double t) {
    kit::NpnParams c = q;
    c.temp_c = t;
    return c;
  };
  const double vt = nm::thermal_voltage_v(25);
  for (double vsw : {0.3, 0.5, 0.8}) {
    // Differential, swing read far out (level 1 V): A = V_SWING/2 as in eq. (2.5).
    auto r = nm::bipolar_dc(card_at, 25, 1e-3, vsw, 1.0, nm::DcMode::differential);
    EXPECT_NEAR(r.av, vsw / (4 * vt), 1e-4 * vsw / vt) << vsw;  // eq. (2.10)
    EXPECT_NEAR(r.nm_v, nm::nm_bipolar_ideal_curve_v(vsw, vt), 1e-5) << vsw;
  }
}

TEST(BipolarDc, PredictsTheLatchsDcSweep) {
  auto k = kit::find_kit();
  spice::Engine eng(k, cache::Cache(test::fresh_dir("bipdc-cache")));
  auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto& cell = cat.cell("cml_latch_r");
  const auto& c = test::tt_corner();
  sizing::Sizer sizer(eng, c, cell);
  const auto& f = cell.family;
  auto p = sizer.size({{f.iss_a, f.vswing_v, f.av}}).front();
  auto card_at = [&](double t) { return kit::read_npn_params(k.models_dir() + "/cornerHBT.lib", c.hbt, t, 1.0); };
  for (auto mode : {nm::DcMode::differential, nm::DcMode::single_ended}) {
    auto m = nm::measure_cell_dc_nm(eng, c, cell, p.params, mode);
    const bool se = mode == nm::DcMode::single_ended;
    auto r = nm::bipolar_dc(card_at, c.temp_c, p.iss_a, m.r.vswing_v, f.vswing_v / (se ? 4.0 : 2.0), mode);
    EXPECT_NEAR(r.av / m.r.av, 1.0, 0.10) << nm::to_string(mode);
    EXPECT_NEAR(r.nm_v / m.r.nm_v, 1.0, 0.10) << nm::to_string(mode);
    // The book's ideal switch (eq. 2.14/2.24) is far off here: the card's additions matter.
    EXPECT_GT(*nm::nm_formula_v(m.r) / m.r.nm_v, 1.3) << nm::to_string(mode);
  }
}
