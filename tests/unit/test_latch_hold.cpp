// The hold check of fit/latch_hold.h on cml_latch_p at ss_1p08V_125C: at Iss = 2.07 mA (the
// corner's peak-f_T current, the top of the delay fit's grid) and Vswing 0.4 V the cell lets Q
// follow D in hold (measured: Q -0.199 V after a 5 ns hold against D, loaded at +0.181 V); at 0.6 V
// and at the lower 1.55 mA it holds.
#include <gtest/gtest.h>

#include "cells/catalog.h"
#include "fit/latch_hold.h"
#include "test_support.h"

using namespace ebcml;

TEST(LatchHold, CmlLatchPLosesItsStateOnlyAtTheTopOfTheGridAtSs) {
  auto k = kit::find_kit();
  spice::Engine eng(k, cache::Cache(test::fresh_dir("latch-hold-cache")));
  auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto& cell = cat.cell("cml_latch_p");
  auto corners = kit::load_corners(deck::project_dir() + "/corners.yaml");
  const auto& ss = kit::find_corner(corners, "ss_1p08V_125C", "corners.yaml");
  const double av = cell.family.av;
  auto h = fit::check_latch_hold(eng, ss, cell, {{2.07e-3, 0.4, av}, {2.07e-3, 0.6, av}, {1.55e-3, 0.4, av}});
  ASSERT_EQ(h.size(), 3u);
  EXPECT_FALSE(h[0].holds);
  EXPECT_GT(h[0].v_loaded_v, 0.05);  // it was loaded, then lost the state
  EXPECT_LT(h[0].v_end_v, 0.0);
  EXPECT_TRUE(h[1].holds);
  EXPECT_TRUE(h[2].holds);
}
