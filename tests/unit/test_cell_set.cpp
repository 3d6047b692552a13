// Acceptance of the cell set (issue 3): every netlist of cells/ simulates at tt and, sized at its
// family's nominal point (one sizing call with one point per cell), meets the assigned swing within
// 1 % and the assigned gain within 3 %. The bipolar latch's gain is not a sizing variable (eq. 2.10
// fixes it by the swing): its `op` gain (±1 mV around the threshold, decks/size_op.sp) is checked
// against a second measurement on another testbench, the slope at the threshold of the DC transfer
// sweep (decks/cell_dc_transfer.sp, B-source inputs, 0.5 mV steps), and its DC noise margin is
// checked for what the book's derivation implies for a gain below eq. 2.10. (The deck's `ac` gain is
// not used: ngspice's VBIC ac omits the self-heating feedback that the DC curve has, see
// reports/static-levels.md.)
#include <cmath>
#include <functional>
#include <map>
#include <mutex>

#include <gtest/gtest.h>

#include "cells/catalog.h"
#include "nm/cell_dc_nm.h"
#include "nm/noise_margin.h"
#include "sizing/sizer.h"
#include "spice/pool.h"
#include "test_support.h"

using namespace ebcml;

TEST(CellSet, EveryNetlistSizedAtTtMeetsSwingAndGain) {
  static spice::Engine eng(kit::find_kit(), cache::Cache(test::fresh_dir("cellset-cache")),
                           spice::RunOptions{test::fresh_dir("cellset-work")});
  const auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto& tt = test::tt_corner();
  std::vector<const cells::Cell*> netlists;
  for (auto& c : cat.cells)
    if (!c.swap_outputs) netlists.push_back(&c);  // inverter entries share the buffer's netlist
  ASSERT_EQ(netlists.size(), 17u);               // 7 kinds + AND2, two load variants each, the level shifter

  std::map<std::string, sizing::SizedPoint> sized;
  std::map<std::string, nm::CellDcNm> dc;
  std::mutex mu;
  std::vector<std::function<void()>> jobs;
  for (auto* c : netlists)
    jobs.push_back([&, c] {
      sizing::Sizer sizer(eng, tt, *c);
      const auto& f = c->family;
      auto p = sizer.size({{f.iss_a, f.vswing_v, f.av}}).front();
      std::lock_guard<std::mutex> lock(mu);
      sized[c->name] = p;
    });
  for (auto name : {"cml_latch_r", "cml_latch_p"})
    jobs.push_back([&, name] {
      const auto& c = cat.cell(name);
      sizing::Sizer sizer(eng, tt, c);
      const auto& f = c.family;
      auto p = sizer.size({{f.iss_a, f.vswing_v, f.av}}).front();  // the same op decks: from the cache
      auto m = nm::measure_cell_dc_nm(eng, tt, c, p.params, nm::DcMode::differential);
      std::lock_guard<std::mutex> lock(mu);
      dc[name] = m;
    });
  auto rep = spice::run_pool(jobs, 2, "cell-set");
  for (auto& e : rep.errors) ADD_FAILURE() << e;
  ASSERT_TRUE(rep.errors.empty());

  for (auto* c : netlists) {
    const auto& p = sized.at(c->name);
    const auto& f = c->family;
    EXPECT_NEAR(p.vswing_v, f.vswing_v, 0.01 * f.vswing_v) << c->name;  // acceptance: 1 %
    EXPECT_NEAR(p.iss_a, f.iss_a, 0.01 * f.iss_a) << c->name;
    if (!c->bipolar()) {
      EXPECT_NEAR(p.av, f.av, 0.03 * f.av) << c->name;  // acceptance: 3 %
    }
  }
  // The level shifter's common-mode resistor, sized on its own: its measured drop is the shift the
  // lower-level inputs are characterized at (cells.yaml level_shift_v), within the swing's 1 %.
  const auto& ls = cat.cell("scl_ls_r");
  EXPECT_NEAR(sized.at("scl_ls_r").level_shift_v, ls.family.level_shift_v, 0.01 * ls.family.level_shift_v);
  const double vt = nm::thermal_voltage_v(tt.temp_c);
  for (auto name : {"cml_latch_r", "cml_latch_p"}) {
    const auto& p = sized.at(name);
    const auto& m = dc.at(name);
    // Two testbenches, one DC gain: op at ±1 mV (sizer) and the transfer sweep's slope.
    EXPECT_NEAR(p.av, m.r.av, 0.03 * m.r.av) << name;
    // Emitter resistance only lowers the gain below the ideal switch (eq. 2.10), and with it the
    // margin below eq. 2.14; a symmetric pair has equal margins.
    EXPECT_LT(m.r.av, m.r.vswing_v / (4 * vt)) << name;
    EXPECT_GT(m.r.nm_v, 0.0) << name;
    EXPECT_LT(m.r.nm_v, nm::nm_bipolar_v(m.r.vswing_v, vt)) << name;
    EXPECT_NEAR(m.r.nm_h_v, m.r.nm_l_v, 2e-3) << name;
  }
}
