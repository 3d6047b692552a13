// The npn13G2 CML latch through `ebcml liberty`'s engine on one-column grids (issues 11 and 13):
// - cml_latch_r at tt: a 300 ps clock gives a clock-to-Q below zero, written only with its measured
//   reason (the latch's static clock threshold lies below the clock's 50 % point, and the clock was
//   between that threshold and its zero when the output crossed); D->Q rises and falls alike, each edge
//   measured from its own operating point (an edge after the opposite one carried npn13G2's thermal
//   memory: 10.5 vs 0.06 ps before).
// - cml_latch_p at ss_1p08V_125C with a 5 ps clock and data: characterised (it failed with "timestep
//   too small" where the unused data edge's corners fell 2e-25 s from the opening edge's).
#include <gtest/gtest.h>

#include "cells/catalog.h"
#include "char/catalog_spec.h"
#include "char/latch_clock_threshold.h"
#include "char/liberty_run.h"
#include "char/negative_delay.h"
#include "char_test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;
using test::catalog;
using test::corner;

namespace {

chr::LibertyRunOptions latch_options(const kit::Corner& k, const std::string& cell, std::vector<double> transitions_s) {
  auto o = chr::library_run_options(k, chr::LibraryGrids{}, 2);
  o.cells = {cell};
  o.family_grids.clear();  // the grids below, not the CML family's own
  o.char_opt.transitions_s = std::move(transitions_s);
  o.char_opt.loads_f = {0.0};
  o.char_opt.constraints = false;
  // min_pulse_width (a bisection over two-phase chains of the latch, four fifths of these runs' ngspice
  // time) is none of what these tests check: off, as the constraints are.
  o.char_opt.pulse_width = false;
  o.c2q_model = false;
  o.step_check = false;
  return o;
}

const liberty::TimingArc& arc(const liberty::Cell& c, const std::string& out, const std::string& related) {
  for (auto& p : c.pins)
    if (p.name == out)
      for (auto& a : p.timing)
        if (a.related_pin == related && a.cell_rise) return a;
  throw std::runtime_error("no arc " + related + "->" + out);
}

}  // namespace

TEST(NpnLatch, SlowClockGivesNegativeClockToQOnlyWithItsMeasuredThreshold) {
  auto eng = test::fresh_engine("npn-latch-tt");
  const auto& k = corner("tt_1p20V_25C");
  auto run = chr::run_corner(*eng, k, catalog(), latch_options(k, "cml_latch_r", {5e-12, 300e-12}));
  ASSERT_EQ(run.cells.size(), 1u);
  const auto& cr = run.cells[0];
  ASSERT_TRUE(cr.error.empty()) << cr.error;
  const auto& cell = cr.result.cell;

  const auto& ck = arc(cell, "Q", "CK");
  EXPECT_GT(ck.cell_rise->values[0][0], 0.0);  // a 5 ps clock: the cell's own delay
  const double slow = ck.cell_rise->values[1][0];
  EXPECT_LT(slow, -10e-12);  // 300 ps: the latch switched before the clock's 50 % point
  auto note = cell.notes.find(chr::negative_delay_key("CK", "Q"));
  ASSERT_NE(note, cell.notes.end());
  EXPECT_NE(note->second.find("static clock threshold"), std::string::npos) << note->second;

  // The reason, measured on its own: the threshold lies below the clock's zero, by more than the
  // clock had left to go when the output crossed at 300 ps (the cell's own ~5 ps come on top).
  auto cspec = chr::catalog_cell_spec(catalog().cell("cml_latch_r"), k, cr.bias);
  auto th = chr::measure_latch_clock_threshold(*eng, cspec, chr::cell_options(catalog().cell("cml_latch_r"), cr.bias,
                                                                              latch_options(k, "cml_latch_r", {300e-12})));
  EXPECT_LT(th.vth_v, -0.1 * th.amplitude_v);
  EXPECT_GT(th.vth_v, -0.5 * th.amplitude_v);
  const double slope_v_per_s = 2 * th.amplitude_v * 0.6 / 300e-12;  // differential ramp, 20-80 % in 300 ps
  EXPECT_LT(slow, 0.5 * th.vth_v / slope_v_per_s);  // at least half the threshold's lead shows up

  // D->Q: rise and fall alike at the slow input (each edge from its own operating point).
  const auto& dq = arc(cell, "Q", "D");
  EXPECT_NEAR(dq.cell_rise->values[1][0], dq.cell_fall->values[1][0], 0.2e-12);
  EXPECT_GT(dq.cell_fall->values[1][0], 0.0);
  EXPECT_FALSE(cell.notes.count(chr::negative_delay_key("D", "Q")));
}

TEST(NpnLatch, PmosLoadLatchCharacterisesAtSsWithEqualClockAndDataTransitions) {
  auto eng = test::fresh_engine("npn-latch-ss");
  const auto& k = corner("ss_1p08V_125C");
  auto run = chr::run_corner(*eng, k, catalog(), latch_options(k, "cml_latch_p", {5e-12}));
  ASSERT_EQ(run.cells.size(), 1u);
  ASSERT_TRUE(run.cells[0].error.empty()) << run.cells[0].error;
  const auto& ck = arc(run.cells[0].result.cell, "Q", "CK");
  EXPECT_GT(ck.cell_rise->values[0][0], 2e-12);
  EXPECT_LT(ck.cell_rise->values[0][0], 50e-12);
}

TEST(NpnLatch, NegativeDelayWithoutItsReasonIsRefused) {
  liberty::Cell c;
  c.name = "x";
  liberty::Pin q;
  q.name = "Q";
  liberty::TimingArc a;
  a.related_pin = "CK";
  a.cell_rise = liberty::Table{{1e-12}, {0.0}, {{-1e-12}}};
  q.timing.push_back(a);
  c.pins.push_back(q);
  try {
    chr::require_negative_delay_reasons(c, "cells/x.sp");
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("cells/x.sp: cell x: CK->Q"), std::string::npos) << e.what();
  }
  chr::CrossLevels lv{*a.cell_rise, *a.cell_rise};
  lv.rise_v.values[0][0] = -0.02;
  auto note = chr::negative_delay_note(a, "Q", lv, 0.25, -0.04);
  ASSERT_TRUE(note);
  EXPECT_NE(note->find("20.0 mV short of its zero"), std::string::npos) << *note;
  EXPECT_NE(note->find("-40.0 mV (42.0 %"), std::string::npos) << *note;
  c.notes[chr::negative_delay_key("CK", "Q")] = *note;
  EXPECT_NO_THROW(chr::require_negative_delay_reasons(c, "cells/x.sp"));
  a.cell_rise->values[0][0] = 0;
  EXPECT_FALSE(chr::negative_delay_note(a, "Q", lv, 0.25, std::nullopt));
}
