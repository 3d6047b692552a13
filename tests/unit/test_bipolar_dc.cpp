// The npn13G2 current switch's DC transfer with the kit card's resistances, high injection and
// self-heating (src/nm/bipolar_dc.h): it is the book's ideal curve when those vanish, and it
// predicts the gain and noise margin the DC sweep of the real latch (held transparent) measures.
#include <cmath>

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
    auto r = nm::bipolar_dc(card_at, 25, 1e-3, vsw, 1.0, vsw / 4, nm::DcMode::differential);
    EXPECT_NEAR(r.av, vsw / (4 * vt), 1e-4 * vsw / vt) << vsw;  // eq. (2.10)
    EXPECT_NEAR(r.nm_v, nm::nm_bipolar_ideal_curve_v(vsw, vt), 1e-5) << vsw;
  }
}

// A load given by its curve (the PMOS path, nm/pmos_load.h) that is a linear resistor gives the odd
// curve's gain and noise margin, in both modes.
TEST(BipolarDc, LinearLoadCurveIsTheResistorLoad) {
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
  q.re = 20;
  auto card_at = [&](double t) {
    kit::NpnParams c = q;
    c.temp_c = t;
    return c;
  };
  const double iss = 1e-3;
  for (auto mode : {nm::DcMode::differential, nm::DcMode::single_ended}) {
    const bool se = mode == nm::DcMode::single_ended;
    const double vsw = se ? 0.25 : 0.5, level = se ? 0.125 : 0.25;
    auto lin = nm::bipolar_dc(card_at, 25, iss, vsw, level, 0.125, mode);
    const double r_c = (se ? 2 : 1) * lin.amp_v / iss;
    nm::LoadCurve c;
    for (int k = 0; k <= 1000; ++k) {
      c.current_a.push_back(k * 1.2 * iss / 1000);
      c.drop_v.push_back(r_c * c.current_a.back());
    }
    auto cur = nm::bipolar_dc(card_at, 25, iss, vsw, level, 0.125, mode, &c);
    EXPECT_NEAR(cur.av / lin.av, 1, 1e-3) << nm::to_string(mode);
    EXPECT_NEAR(cur.nm_h_v, lin.nm_v, 2e-4) << nm::to_string(mode);
    EXPECT_NEAR(cur.nm_l_v, lin.nm_v, 2e-4) << nm::to_string(mode);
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
    auto r = nm::bipolar_dc(card_at, c.temp_c, p.iss_a, m.r.vswing_v, f.vswing_v / (se ? 4.0 : 2.0), f.vswing_v / 4, mode);
    EXPECT_NEAR(r.av / m.r.av, 1.0, 0.10) << nm::to_string(mode);
    EXPECT_NEAR(r.nm_v / m.r.nm_v, 1.0, 0.10) << nm::to_string(mode);
    // The book's ideal switch (eq. 2.14/2.24) is far off here: the card's additions matter.
    EXPECT_GT(*nm::nm_formula_v(m.r) / m.r.nm_v, 1.3) << nm::to_string(mode);
  }
}

// cml_latch_p single-ended (the PMOS load by its measured curve): the noise margin is a few mV at
// 25 C (NM_H 4.3 mV measured), so the model has to get V_IH and V_OH to a few tenths of a mV. The
// linearised self-heating and the plain nf V_T ln(i/is) it had before missed by 2 mV (-46 %).
TEST(BipolarDc, PredictsThePmosLatchsSingleEndedMargin) {
  auto k = kit::find_kit();
  spice::Engine eng(k, cache::Cache(test::fresh_dir("bipdc-p-cache")));
  auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto& cell = cat.cell("cml_latch_p");
  const auto& c = test::tt_corner();
  sizing::Sizer sizer(eng, c, cell);
  const auto& f = cell.family;
  auto p = sizer.size({{f.iss_a, f.vswing_v, f.av}}).front();
  auto card_at = [&](double t) { return kit::read_npn_params(k.models_dir() + "/cornerHBT.lib", c.hbt, t, 1.0); };
  const auto load = nm::measure_pmos_load(eng, c, p.params, f.vswing_v);
  auto m = nm::measure_cell_dc_nm(eng, c, cell, p.params, nm::DcMode::single_ended);
  auto r = nm::bipolar_dc(card_at, c.temp_c, p.iss_a, m.r.vswing_v, f.vswing_v / 4, f.vswing_v / 4,
                          nm::DcMode::single_ended, &load);
  EXPECT_NEAR(r.av / m.r.av, 1.0, 0.01);
  EXPECT_NEAR(r.vih_v, m.r.vih_v, 0.5e-3);
  EXPECT_NEAR(r.vil_v, m.r.vil_v, 0.5e-3);
  EXPECT_NEAR(r.nm_h_v, m.r.nm_h_v, 0.1 * std::fabs(m.r.nm_h_v));
  EXPECT_NEAR(r.nm_v, m.r.nm_v, 0.1 * std::fabs(m.r.nm_v));
}
