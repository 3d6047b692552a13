// The in-session root search of a kit constraint (kit_check.h) against independent probes: on one
// grid point of sg13g2_dfrbp_1's D setup (data rising), transients at the reported value and at the
// far end of its bracket must pass and fail both criteria as stated, the bracket must be no wider
// than the resolution, and the point must take at most the transients the search is allowed.
#include <fmt/format.h>
#include <gtest/gtest.h>

#include "kit/corner_vars.h"
#include "char/kit_check.h"
#include "char/kit_delay.h"
#include "char/kit_deck.h"
#include "char/kit_scenario.h"
#include "char_test_support.h"
#include "deck/render.h"
#include "spice/sweep.h"
#include "util/text.h"

using namespace ebcml;
using namespace ebcml::chr;

namespace {

struct Probe {
  double u_end = 0, t50 = 0;  // output fraction of its new level at the end; first 50 % crossing (s; 1: none)
  double u_p = 0;             // output fraction at the pushout time tp
};

// Transients of the check's own deck at offsets x_ps (ps), read independently of the search.
std::vector<Probe> probe(spice::Engine& eng, const cells::CellSpec& c, const KitLogic& m, const KitCheckPlan& p,
                         const KitTimes& x, double cl, const KitOptions& ko, const std::vector<double>& x_ps,
                         double tp) {
  KitTopology topo = kit_check_topology(m, p);
  spice::SweepSpec spec;
  spec.name = "kit_check_probe";
  spec.base_deck = kit_base_deck(c, m, topo, kit::corner_vars(ko.base.corner), 1.2, ko.rpull_ohm, "probe");
  const std::string tb = format_double(x.tb_block - 1e-12), te = format_double(x.tend);
  // The transient bounded as every transient is (decks/tran_bound.control).
  spec.body = kit_alter_lines(x, cl) + "reset\nset ebc_tran = ( \"" + format_double(x.tstep) + "\" \"" +
              format_double(x.tend + 2e-12) + "\" )\n" + deck::render("{{tran_bound}}", {}, "probe") +
              "\ntran $ebc_tran" +
              "\nmeas tran ebc_q0 find v(" + p.output + ") at=" + tb + "\nmeas tran ebc_qe find v(" + p.output +
              ") at=" + te + "\nmeas tran ebc_vmx max v(" + p.output + ") from=" + tb + " to=" + te +
              "\nlet ebc_t50 = 1\nif ebc_vmx gt 0.6\n  meas tran ebc_t50 when v(" + p.output + ")=0.6 td=" + tb +
              " cross=1\nend\nmeas tran ebc_qp find v(" + p.output + ") at=" + format_double(tp) + "\n";
  spec.outputs = {"ebc_q0", "ebc_qe", "ebc_t50", "ebc_qp"};
  spec.columns = {{"toff_ps", true, x_ps}};
  auto res = eng.sweep(spec);
  std::vector<Probe> out;
  const double from = p.out0 == Logic::L1 ? 1.2 : 0.0, to = p.out_pass == Logic::L1 ? 1.2 : 0.0;
  for (auto& pt : res.points) {
    EXPECT_TRUE(pt.ok) << pt.error;
    if (!pt.ok) return out;
    out.push_back({(pt.values.at("ebc_qe") - from) / (to - from), pt.values.at("ebc_t50"),
                   (pt.values.at("ebc_qp") - from) / (to - from)});
  }
  return out;
}

}  // namespace

TEST(KitCheck, RootSearchBracketsBothCriteriaWithinTheResolution) {
  auto eng = test::fresh_engine("kit_check");
  const auto& lib = test::kit_lib();
  KitLogic m(lib, "sg13g2_dfrbp_1");
  auto plan = plan_kit_cell(m, lib, "sg13g2_dfrbp_1");
  const KitCheckPlan* p = nullptr;
  for (auto& c : plan.checks)
    if (c.arc.pin == "D" && c.arc.timing_type == "setup_rising" && c.constrained_rise) p = &c;
  ASSERT_NE(p, nullptr);
  ASSERT_EQ(p->outcome, KitCheckPlan::Outcome::Switching);
  KitOptions ko;
  ko.base = test::tt_options();
  const double t = 0.51636e-9, cl = 1e-15;
  auto spec = test::kit_cell("sg13g2_dfrbp_1");
  KitCheckTable r = measure_kit_check(*eng, spec, m, *p, {t}, {t}, cl, ko);
  ASSERT_EQ(r.points, 1);
  const double res = ko.base.resolution_s;
  EXPECT_LE(r.pushout_width.values[0][0], res * 1.0001);
  EXPECT_LE(r.passfail_width.values[0][0], res * 1.0001);
  EXPECT_LE(r.transients, ko.max_probes);
  // Setup value s = related - constrained: the passing offset is x = -s (ps), the failing end one
  // bracket width further (towards later data).
  const double po = -r.pushout.values[0][0] * 1e12, pf = -r.passfail.values[0][0] * 1e12;
  const double wpo = r.pushout_width.values[0][0] * 1e12, wpf = r.passfail_width.values[0][0] * 1e12;
  KitTimes x = kit_check_times(kit_check_topology(m, *p), *p, t, t, cl, ko.base);
  const double trig = x.te.at(kit_check_topology(m, *p).related);
  auto ref_probe = probe(*eng, spec, m, *p, x, cl, ko, {x.pass_far_ps}, x.tend);
  ASSERT_EQ(ref_probe.size(), 1u);
  const double ref = ref_probe[0].t50 - trig;  // the reference delay, data far ahead
  ASSERT_GT(ref, 0);
  auto pr = probe(*eng, spec, m, *p, x, cl, ko, {po, po + wpo, pf, pf + wpf}, trig + 1.1 * ref);
  ASSERT_EQ(pr.size(), 4u);
  // pushout: at 50 % by 1.1 x the reference delay at the passing end, not at the failing end
  EXPECT_GE(pr[0].u_p, 0.5);
  EXPECT_LT(pr[1].u_p, 0.5);
  // pass-fail: 90 % by the end at the passing end, not at the failing end
  EXPECT_GE(pr[2].u_end, 0.9);
  EXPECT_LT(pr[3].u_end, 0.9);
  // and the pushout boundary lies on the passing side of the pass-fail one
  EXPECT_LE(po, pf + res * 1e12);
}

// A 2 x 2 table of the same check: the walk starts the interior point (1, 1) from its neighbours
// (its pushout root from theirs, a Newton step with the neighbour's slope of F, the pass-fail root
// at tau / slope from it), so that point costs fewer transients than a cold start, and every point
// still brackets both roots within the resolution as independent probes confirm.
TEST(KitCheck, TableWalkStartsFromTheNeighboursAndKeepsBothCriteria) {
  auto eng = test::fresh_engine("kit_check_table");
  const auto& lib = test::kit_lib();
  KitLogic m(lib, "sg13g2_dfrbp_1");
  auto plan = plan_kit_cell(m, lib, "sg13g2_dfrbp_1");
  const KitCheckPlan* p = nullptr;
  for (auto& c : plan.checks)
    if (c.arc.pin == "D" && c.arc.timing_type == "setup_rising" && c.constrained_rise) p = &c;
  ASSERT_NE(p, nullptr);
  KitOptions ko;
  ko.base = test::tt_options();
  const std::vector<double> t = {18.6e-12, 0.51636e-9};
  const double cl = 1e-15, res = ko.base.resolution_s;
  auto spec = test::kit_cell("sg13g2_dfrbp_1");
  KitCheckTable r = measure_kit_check(*eng, spec, m, *p, t, t, cl, ko);
  ASSERT_EQ(r.points, 4);
  const KitTopology topo = kit_check_topology(m, *p);
  for (size_t i = 0; i < 2; ++i)
    for (size_t j = 0; j < 2; ++j) {
      SCOPED_TRACE(fmt::format("related {} ps, constrained {} ps", t[i] * 1e12, t[j] * 1e12));
      EXPECT_LE(r.pushout_width.values[i][j], res * 1.0001);
      EXPECT_LE(r.passfail_width.values[i][j], res * 1.0001);
      const double po = -r.pushout.values[i][j] * 1e12, pf = -r.passfail.values[i][j] * 1e12;
      const double wpo = r.pushout_width.values[i][j] * 1e12, wpf = r.passfail_width.values[i][j] * 1e12;
      KitTimes x = kit_check_times(topo, *p, t[i], t[j], cl, ko.base);
      const double trig = x.te.at(topo.related);
      auto ref_probe = probe(*eng, spec, m, *p, x, cl, ko, {x.pass_far_ps}, x.tend);
      ASSERT_EQ(ref_probe.size(), 1u);
      // Each end widened by eps = 0.05 ps: this test's own session reads the output with its own
      // time points, and an end that the search found right at a root (g = +1e-5 at related
      // 18.6 ps, constrained 516 ps) reads 0.499 here.
      const double eps = 0.05;
      auto pr = probe(*eng, spec, m, *p, x, cl, ko, {po - eps, po + wpo + eps, pf - eps, pf + wpf + eps},
                      trig + 1.1 * (ref_probe[0].t50 - trig));
      ASSERT_EQ(pr.size(), 4u);
      EXPECT_GE(pr[0].u_p, 0.5);
      EXPECT_LT(pr[1].u_p, 0.5);
      EXPECT_GE(pr[2].u_end, 0.9);
      EXPECT_LT(pr[3].u_end, 0.9);
    }
  // The cold first point (with its reference run) takes 13 transients, the interior one 9, the
  // table 45 (measured); a walk that lost its neighbours' roots, slope or tau would spend a cold
  // start's on the interior point.
  const double cold = r.transients_per_point.values[0][0], warm = r.transients_per_point.values[1][1];
  EXPECT_LE(warm, 9) << "cold " << cold << ", table " << r.transients;
  EXPECT_LT(warm, cold);
}

// A clock gate's CLK->GCLK arc is combinational in the kit's Liberty, but its latch holds while CLK
// is high: the DC point there is not set by the inputs (sg13g2_slgcp_1 with GATE=1 solves to
// int_GATE low, so a run starting from it saw GCLK never fall). The plan takes event sequences for
// it, which set the latch by edges first; both of GCLK's edges are then measured. A latch's D->Q
// with the gate open keeps tran_arc (its state is the inputs' at both levels of D).
TEST(KitCheck, ClockGateClockArcIsMeasuredFromASequenceNotADcPoint) {
  const auto& lib = test::kit_lib();
  KitLogic m(lib, "sg13g2_slgcp_1");
  auto plan = plan_kit_cell(m, lib, "sg13g2_slgcp_1");
  const KitDelayPlan* d = nullptr;
  for (auto& x : plan.delays)
    if (x.arc.pin == "GCLK" && x.arc.related == "CLK") d = &x;
  ASSERT_NE(d, nullptr);
  EXPECT_TRUE(d->side_states.empty());
  ASSERT_EQ(d->tests.size(), 2u);
  KitLogic ml(lib, "sg13g2_dlhq_1");
  bool latch_tran_arc = false;
  for (auto& x : plan_kit_cell(ml, lib, "sg13g2_dlhq_1").delays)
    if (x.arc.related == "D") latch_tran_arc = !x.side_states.empty();
  EXPECT_TRUE(latch_tran_arc);

  auto eng = test::fresh_engine("kit_clock_gate");
  KitOptions ko;
  ko.base = test::tt_options();
  auto t = measure_kit_delay(*eng, test::kit_cell("sg13g2_slgcp_1"), m, *d, {18.6e-12}, {1e-15}, 0.0, ko, nullptr);
  ASSERT_TRUE(t.cell_rise && t.cell_fall);
  // both edges measured: positive and well inside the window (the kit: 75.7 / 61.1 ps here)
  EXPECT_GT(t.cell_rise->values[0][0], 20e-12);
  EXPECT_LT(t.cell_rise->values[0][0], 300e-12);
  EXPECT_GT(t.cell_fall->values[0][0], 20e-12);
  EXPECT_LT(t.cell_fall->values[0][0], 300e-12);
}
