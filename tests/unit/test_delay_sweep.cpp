// Delays measured by ngspice on a sized cell behave as eq. (7.2) says they must where its
// assumptions hold: the delay grows with CL at 0.69 R_D = 0.35 Vswing/Iss (eq. 6.6, 7.15) and falls
// with Iss.
#include <gtest/gtest.h>

#include "cells/catalog.h"
#include "fit/delay_sweep.h"
#include "test_support.h"

using namespace ebcml;

TEST(DelaySweep, LoadSlopeIsPointSixNineRdInRegionM) {
  spice::Engine eng(kit::find_kit(), cache::Cache(test::fresh_dir("delay-cache")));
  auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto& cell = cat.cell("scl_buf_r");
  std::vector<fit::GridPoint> g;
  for (double iss : {20e-6, 60e-6})
    for (double cl : {5e-15, 25e-15}) g.push_back({iss, 0.6, cl});
  auto pts = fit::measure_delays(eng, test::tt_corner(), cell, g, 2.0);
  for (size_t k = 0; k < pts.size(); k += 2) {
    const auto& a = pts[k];
    const auto& b = pts[k + 1];
    EXPECT_EQ(a.region, sizing::Region::M);
    double slope = (b.tau_s - a.tau_s) / (b.at.cl_f - a.at.cl_f);
    double rd_term = 0.35 * 0.6 / a.at.iss_a;  // eq. (7.2): 0.35 Vswing/Iss = 0.69 R_D
    EXPECT_NEAR(slope / rd_term, 1.0, 0.05) << "Iss " << a.at.iss_a;
    // Both edges of a differential buffer are mirror images.
    EXPECT_NEAR(a.tp_rise_s / a.tp_fall_s, 1.0, 0.02);
  }
  EXPECT_LT(pts[2].tau_s, pts[0].tau_s);  // three times the current, same load: faster
}
