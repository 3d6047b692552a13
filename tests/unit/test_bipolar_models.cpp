// The bipolar delay models: eq. (1.13) reproduces the book's Table 4.3 coefficients; the OCTC
// coefficient of eq. (4) is (1.13) and tends to the small-signal (1.9) as the swing vanishes; the
// accurate latch model fitted by (4.9) on alternate measured points of cml_latch_r predicts the
// others within the 5 % bound, CK -> Q and D -> Q.
#include <gtest/gtest.h>

#include <cmath>

#include "cells/catalog.h"
#include "fit/cml_delay.h"
#include "fit/cml_latch_fit.h"
#include "fit/junction_cap.h"
#include "fit/octc_delay.h"
#include "kit/npn_params.h"
#include "test_support.h"

using namespace ebcml;

TEST(JunctionCap, BookTable43) {
  // Book Table 4.3a (BiCMOS, Fig. 4.4a card): C_bcx/C_bci V1..V2 = -0.25..0.25, phi 0.646, m 0.35:
  // K 1.013; C_cs -5..-4.75 V, phi 0.45, m 0.3: K 0.477. Table 4.3b (HSB2): phi 0.86, m 0.34:
  // 1.007; C_cs phi 0.82, m 0.32: 0.538. Reverse-biased rows (the depletion formula holds).
  EXPECT_NEAR(fit::k_eq({1, 0.646, 0.35, 0.5}, -0.25, 0.25), 1.013, 0.003);
  EXPECT_NEAR(fit::k_eq({1, 0.45, 0.3, 0.5}, -5.0, -4.75), 0.477, 0.002);
  EXPECT_NEAR(fit::k_eq({1, 0.86, 0.34, 0.5}, -0.25, 0.25), 1.007, 0.003);
  EXPECT_NEAR(fit::k_eq({1, 0.82, 0.32, 0.5}, -5.0, -4.75), 0.538, 0.002);
  // A vanishing swing is the small-signal capacitance (eq. 1.9), also past fc*phi.
  fit::Junction j{1, 0.92, 0.12, 0.8};
  for (double v : {-1.0, 0.0, 0.7, 0.85})
    EXPECT_NEAR(fit::octc_k(j, v, 1e-5), fit::cj_ratio(j, v), 1e-6) << v;
}

TEST(CmlModels, AccurateLatchModelOnUnseenPoints) {
  auto k = kit::find_kit();
  spice::Engine eng(k, cache::Cache(test::fresh_dir("cml-fit-cache")));
  auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto& cell = cat.cell("cml_latch_r");
  const auto& c = test::tt_corner();
  // A CI-sized slice of the fit grid: one swing, two loads, seven currents from 10 % to 100 % of
  // the peak-f_T current (2.59 mA at tt, reports/npn13g2.md); trained on alternate currents.
  std::vector<fit::GridPoint> grid;
  std::vector<bool> train;
  for (int i = 0; i < 7; ++i)
    for (double cl : {0.0, 50e-15}) {
      grid.push_back({0.259e-3 * std::pow(10.0, i / 6.0), 0.5, cl});
      train.push_back(i % 2 == 0);
    }
  const fit::CmlCell cc = fit::cml_cell(kit::read_npn_params(k, c), c);
  for (auto arc : {fit::CmlArc::ck_q, fit::CmlArc::d_q}) {
    fit::DelayOptions o;
    if (arc == fit::CmlArc::d_q) o.arc = fit::DelayArc{"D", {{"CK", 1}}, false};
    auto pts = fit::measure_delays(eng, c, cell, grid, cell.family.av, o);
    std::vector<fit::CmlSample> tr;
    for (size_t i = 0; i < pts.size(); ++i)
      if (train[i]) tr.push_back({fit::cml_point(pts[i]), pts[i].tau_s});
    auto m = fit::fit_cml_accurate(cc, arc, tr);
    double worst = 0, worst_simple = 0;
    for (size_t i = 0; i < pts.size(); ++i) {
      if (train[i]) continue;
      worst = std::max(worst, std::fabs(m.tau_s(cc, fit::cml_point(pts[i])) / pts[i].tau_s - 1));
      worst_simple =
          std::max(worst_simple, std::fabs(fit::cml_simple_tau_s(cc, arc, fit::cml_point(pts[i])) / pts[i].tau_s - 1));
    }
    EXPECT_LT(worst, 0.05) << fit::to_string(arc);
    // The simple model is a pencil-and-paper estimate (book: below 20 %); here it stays within 30 %.
    EXPECT_LT(worst_simple, 0.30) << fit::to_string(arc);
    // The load slope is R_C's: the fitted K_L stays within a few % of the book's 0.69 R_C.
    EXPECT_NEAR(m.coefficients()[6], 1.0, 0.05) << fit::to_string(arc);
  }
}
