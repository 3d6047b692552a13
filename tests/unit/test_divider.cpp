// The divide-by-4 of src/divider/: the description both tools read (Verilog, SPEF, SPICE nodes),
// OpenSTA on it (tcl/divider.tcl: SPEF fully annotated with no warning, the two minimum-period
// readings), and the transistor-level divider in ngspice at tt: divides by 4 at a slow clock,
// not at a clearly too fast one, and the bisection between them closes; its minimum period is twice
// the latch's min_pulse_width (the phase width of a chain of the latch alone).
#include <regex>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "cells/catalog.h"
#include "char/catalog_spec.h"
#include "char/liberty_run.h"
#include "char/pulse_width.h"
#include "char_test_support.h"
#include "divider/divider_library.h"
#include "divider/divider_netlist.h"
#include "divider/spice_divider.h"
#include "divider/sta_divider.h"
#include "liberty/writer.h"
#include "sample_library.h"
#include "sizing/sizer.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;

namespace {

divider::DividerNetlist sample_divider(const std::string& cell) {
  return divider::johnson_divider(cell, {2e-15, 3e-15, 4e-15, 5e-15}, {10.0, 10.0, 10.0, 10.0});
}

}  // namespace

TEST(Divider, NetlistWiresTheTwistAndTheClockPhases) {
  auto d = sample_divider("scl_dlatch_p");
  std::string sp = divider::spice_instances(d);
  // l1 reads q4 through the twist: its D_P is q4's N side (after the wire resistance).
  EXPECT_NE(sp.find("Xl1 q4_l_n q4_l_p ck_n ck_p q1_p q1_n sup 0 vbn scl_dlatch_p"), std::string::npos) << sp;
  EXPECT_NE(sp.find("Xl2 q1_l_p q1_l_n ck_p ck_n q2_p q2_n sup 0 vbn scl_dlatch_p"), std::string::npos) << sp;
  std::string w = divider::spice_wires(d);
  EXPECT_NE(w.find("CW_q4_N q4_n 0 5e-15"), std::string::npos) << w;
  EXPECT_NE(w.find("RW_q3_P q3_p q3_l_p 10"), std::string::npos) << w;
  std::string v = divider::verilog(d);
  EXPECT_NE(v.find("ebc_pair_swap sq4b (.A(q4), .Z(q4b));"), std::string::npos) << v;
  EXPECT_NE(v.find("scl_dlatch_p l3 (.D(q2), .CK(ckb), .Q(q3));"), std::string::npos) << v;
  std::string s = sta::write_spef(divider::spef(d));
  EXPECT_NE(s.find("*D_NET q3 4\n*CONN\n*I l3:Q O\n*I l4:D I\n*CAP\n1 l3:Q 4\n*RES\n1 l3:Q l4:D 10\n*END"),
            std::string::npos)
      << s;
}

TEST(Divider, StaReadsTheSpefAndTimesBothReadings) {
  // The sample library's latch (RC-shaped tables, not characterisation data) on the divider's
  // netlist: OpenSTA must annotate every driver from our SPEF and print no warning.
  auto lib = test::sample_library();
  std::string dir = test::fresh_dir("divider-sta");
  liberty::write_library_file(lib, dir + "/sample.lib");
  double d_cap = 0;
  for (auto& c : lib.cells)
    if (c.name == "scl_dlatch")
      for (auto& p : c.pins)
        if (p.name == "D") d_cap = p.capacitance_f;
  write_file_atomic(dir + "/swap.lib", divider::swap_library_text("tt_1p20V_25C", d_cap, 1.2));
  auto d = sample_divider("scl_dlatch");
  const double s = 7e-12;
  std::vector<divider::HandoffSetup> h;
  for (auto& l : d.latches) h.push_back({l.inst, s});
  auto r = divider::run_sta_divider(d, {dir + "/sample.lib", dir + "/swap.lib"}, h, sta::project_timing_spec(), 0.0, dir + "/sta");
  // No borrowing, opening-edge setup s on every latch: half a period holds the slowest CK->Q
  // (the worst path at the relaxed period) plus s, to the bisection's resolution (spec/timing.yaml).
  EXPECT_NEAR(r.tmin_handoff_s, 2 * (r.path.delay_s() + s), 0.2e-12);
  // With time borrowing the latches may pass data on through D->Q late in their transparent phase.
  EXPECT_LT(r.tmin_borrow_s, r.tmin_handoff_s);
  EXPECT_EQ(r.path.ends.end_inst, "l1");  // q4 carries the largest wire
  EXPECT_EQ(r.path.ends.start_inst, "l4");
  // From the Liberty alone: the sample latch's min_pulse_width (high) is 40 ps at the 20 ps clock,
  // longer than the half period borrowing alone allows: both phases of the clock (ck and its pair
  // swap) must hold it. The path is reported at twice that minimum period.
  EXPECT_LT(r.tmin_borrow_s, 2 * 40e-12);
  EXPECT_NEAR(r.tmin_borrow_pw_s, 2 * 40e-12, 0.2e-12);
  EXPECT_NEAR(r.tpath_s, 2 * r.tmin_borrow_pw_s, 3e-15);  // both printed to 0.001 ps
}

TEST(Divider, ParsesTheWorstPath) {
  const std::string rep =
      "     Cap     Slew    Delay     Time   Description\n"
      "           20.000    0.000    0.000   clock ck (rise edge)\n"
      "                     0.000    0.000   clock network delay (ideal)\n"
      "           20.000    0.000  400.000 ^ l4/CK (scl_dlatch_p)\n"
      "  32.039  241.626  166.126  566.126 v l4/Q (scl_dlatch_p)\n"
      "  29.039  241.626    0.145  566.272 ^ sq4b/Z (ebc_pair_swap)\n"
      "          241.626    0.000  566.272 ^ l1/D (scl_dlatch_p)\n"
      "                            566.272   data arrival time\n"
      "           20.000  500.000  900.000   clock ck' (rise edge)\n"
      "                            900.000 ^ l1/CK (scl_dlatch_p)\n";
  auto p = divider::parse_path(rep, "report");
  EXPECT_EQ(p.ends.start_inst, "l4");
  EXPECT_TRUE(p.ends.ck_rise);
  EXPECT_EQ(p.ends.end_inst, "l1");
  EXPECT_TRUE(p.ends.d_rise);
  EXPECT_NEAR(p.delay_s(), 166.272e-12, 1e-18);
  EXPECT_THROW(divider::parse_path("nothing here\n", "report"), Error);
  EXPECT_NEAR(divider::parse_tmin("x\nEBC_TMIN model=handoff ps=395.5\n", "handoff", "log"), 395.5e-12, 1e-18);
  EXPECT_THROW(divider::parse_tmin("EBC_TMIN model=handoff ps=395.5\n", "opensta_borrow", "log"), Error);
}

TEST(Divider, NgspiceDividesByFourSlowlyAndNotFast) {
  auto eng = test::fresh_engine("divider-spice");
  auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto& cell = cat.cell("scl_dlatch_p");
  divider::DividerSetup s;
  s.corner = test::tt_corner();
  s.cell = &cell;
  sizing::Sizer sizer(*eng, s.corner, cell);
  s.bias = sizer.bias(cell.family.iss_a);
  auto d = sample_divider(cell.name);
  divider::FmaxCheck c;
  c.nwarm = 6;
  c.ncheck = 4;
  c.rel_resolution = 0.1;  // a coarse bracket keeps the test short; the tool bisects to 0.5 %
  // Throws unless the divider divides by 4 at 1 ns and does not at 150 ps (the latch's CK->Q alone
  // is ~160 ps, and a latch must hand over within half a period).
  auto f = divider::spice_fmax(*eng, d, s, 1e-9, 150e-12, c);
  EXPECT_GT(f.t_pass_s, f.t_fail_s);
  EXPECT_LE((f.t_pass_s - f.t_fail_s) / f.t_pass_s, 0.1 + 1e-9);
  // A divider passes only with outputs that swing: at least half the static differential swing.
  EXPECT_GT(f.amp_v, 0.5 * s.bias.vswing_v / 2);
  // The path l4 -> l1 at a relaxed clock: CK->Q of l4 into q4's wire and l1's D.
  auto p = divider::spice_path(*eng, d, s, {"l4", true, "l1", true}, 1e-9, 6, 2);
  EXPECT_GT(p.delay_s, 50e-12);
  EXPECT_LT(p.delay_s, 0.5e-9);  // l1 opens half a period after l4
  EXPECT_LT(p.spread_s, 1e-12);  // the same every output period
}

TEST(Divider, LatchMinPulseWidthIsTheRingsHalfPeriod) {
  // The latch's min_pulse_width (high) in our Liberty is the phase width of a two-phase chain of the
  // latch alone (char/latch_chain.h: no divider, no wires). The divider is such a chain closed on
  // itself, so twice that width must be its minimum period in ngspice, within the 10 % the issue asks
  // of OpenSTA (which checks exactly that width against each half period). The single-latch pulse
  // (data long settled) is 0.69 of it at tt and missed the ring by +42 to +54 %.
  auto eng = test::fresh_engine("divider-mpw");
  auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto& cell = cat.cell("scl_dlatch_r");
  divider::DividerSetup s;
  s.corner = test::tt_corner();
  s.cell = &cell;
  sizing::Sizer sizer(*eng, s.corner, cell);
  s.bias = sizer.library_bias();
  auto o = chr::library_run_options(s.corner, chr::LibraryGrids{}, 2).char_opt;
  auto spec = chr::catalog_cell_spec(cell, s.corner, s.bias);
  auto w = chr::measure_pulse_width(*eng, spec, true, {chr::ArcPoint{s.tck_s, 0.0, 1.0}}, o);
  ASSERT_EQ(w.size(), 1u);
  const double h = w[0].pushout;
  divider::FmaxCheck c;
  c.rel_resolution = 0.02;
  // The bracket is the window the check below accepts (2h within 10 % of the ring's period: 1.82h to
  // 2.22h), a little wider: a ring outside it fails at the bracket's end (spice_fmax names which), and
  // inside it the bisection runs fewer and shorter transients than from h..4h.
  auto f = divider::spice_fmax(*eng, sample_divider(cell.name), s, 2.25 * h, 1.8 * h, c);
  EXPECT_NEAR(2 * h, f.t_pass_s, 0.10 * f.t_pass_s) << "min_pulse_width " << h * 1e12 << " ps, ring "
                                                    << f.t_pass_s * 1e12 << " ps";
}
