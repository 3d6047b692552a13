// `ebcml design` (src/design/) without ngspice: the hand-written netlist with a planted level
// violation read through Yosys and rejected by name, the level pass that mends it, the SPEF and
// deck elements of one netlist, the RTL reference of the divide-by-4 in Icarus Verilog, the function
// check and the fmax bisection on synthetic trials, the OpenSTA report parsers, and the level
// shifter's output levels in ngspice.
#include <gtest/gtest.h>

#include "cache/cache.h"
#include "cells/catalog.h"
#include "defaults.h"
#include "design/capture_check.h"
#include "design/design_run.h"
#include "design/fmax.h"
#include "design/function_check.h"
#include "design/levels.h"
#include "design/output_period.h"
#include "design/rtl_sim.h"
#include "design/spice_netlist.h"
#include "design/sta_design.h"
#include "design/stimulus.h"
#include "design/synth.h"
#include "design/wires.h"
#include "kit/kit.h"
#include "sizing/sizer.h"
#include "spice/engine.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;
using test::catalog;

namespace {

design::Netlist planted() {
  return design::read_netlist(test::case_path("designs/planted_level_violation.v"), "planted",
                              test::fresh_dir("design-planted"))
      .netlist;
}

}  // namespace

TEST(Design, PlantedLevelViolationIsRejectedByInstanceAndPin) {
  auto n = planted();
  ASSERT_EQ(n.insts.size(), 3u);
  try {
    design::check_levels(n, catalog(), "clk");
    FAIL() << "the planted violation passed";
  } catch (const Error& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("planted_level_violation.v: instance u2 (scl_and2_r) pin B is a lower-level input fed by net na "
                     "at the upper level (driver u1/Z (scl_inv_r)) without the level shifter scl_ls_r"),
              std::string::npos)
        << m;
  }
}

TEST(Design, LevelPassShiftsEveryLowerInputAndNothingElse) {
  auto n = planted();
  EXPECT_EQ(design::insert_level_shifters(n, catalog(), "clk"), 1);
  EXPECT_NO_THROW(design::check_levels(n, catalog(), "clk"));
  const auto& ls = n.inst("ls0");
  EXPECT_EQ(ls.cell, "scl_ls_r");
  EXPECT_EQ(ls.pins.at("A"), "na");
  EXPECT_EQ(n.inst("u2").pins.at("B"), ls.pins.at("Z"));
  EXPECT_EQ(n.inst("u2").pins.at("A"), "b");        // the upper input is untouched
  EXPECT_EQ(n.inst("u3").pins.at("CK"), "clk");     // the clock port is already at the lower levels
  // The clock on an upper-level pin cannot be shifted up: rejected.
  for (auto& i : n.insts)
    if (i.name == "u2") i.pins["A"] = "clk";
  EXPECT_THROW(design::check_levels(n, catalog(), "clk"), Error);
}

TEST(Design, SpefAndDeckCarryTheSameWires) {
  auto n = planted();
  design::insert_level_shifters(n, catalog(), "clk");
  // 2 fF and 10 ohm per um, no via: 0.5 um of trunk and 0.5 um per load give 1 + 1 fF per load, 10 ohm.
  design::WireModel wm;
  wm.rc = {"test", 10.0, 2e-15, 20.0, 0};
  wm.trunk_length_um = 0.5;
  wm.length_per_load_um = 0.5;
  const auto wires = design::net_wires(n, catalog(), wm);
  const std::string spef = sta::write_spef(design::design_spef(n, wires));
  // na: driver u1/Z, one load (the shifter's A): 1 + 1 fF, 10 ohm.
  EXPECT_NE(spef.find("*D_NET na 2\n*CONN\n*I u1:Z O\n*I ls0:A I\n*CAP\n1 u1:Z 2\n*RES\n1 u1:Z ls0:A 10\n*END"),
            std::string::npos)
      << spef;
  design::SpiceNetlist sn(n, catalog(), wires);
  const std::string x = sn.instances();
  // The inverter is its buffer netlist with the output pair read the other way round.
  EXPECT_NE(x.find("Xu1 w_a_l0_p w_a_l0_n w_na_n w_na_p sup 0 vbn_scl_inv_r scl_buf_r"), std::string::npos) << x;
  EXPECT_NE(x.find("Xls0 w_na_l0_p w_na_l0_n w_nls0_p w_nls0_n sup 0 vbn_scl_ls_r scl_ls_r"), std::string::npos) << x;
  const std::string w = sn.wire_elements();
  EXPECT_NE(w.find("CW_w_na_P w_na_p 0 2e-15"), std::string::npos) << w;
  EXPECT_NE(w.find("RW_w_na_0_N w_na_n w_na_l0_n 10"), std::string::npos) << w;
}

TEST(Design, IcarusRunsTheDivideByFourRtl) {
  // Johnson counter {q0, ~q1} from 00: 01, 11, 10, 00, ... after the edges.
  const std::string rtl = test::case_path("designs/div4.v");
  design::Netlist n;
  n.top = "div4";
  n.source = rtl;
  n.ports = {{"clk", true, {"clk"}}, {"q", false, {"q[0]", "q[1]"}}};
  auto stim = design::make_stimulus(n, "clk", 16);
  EXPECT_TRUE(stim.inputs.empty());
  auto e = design::simulate_rtl(rtl, n, "clk", stim, test::fresh_dir("design-rtl"));
  ASSERT_EQ(e.outputs, (std::vector<std::string>{"q[0]", "q[1]"}));
  const int want[4][2] = {{1, 0}, {1, 1}, {0, 1}, {0, 0}};  // q[0], q[1]
  for (int k = 0; k < 16; ++k) {
    EXPECT_EQ(e.values[k][0], bool(want[k % 4][0])) << "cycle " << k;
    EXPECT_EQ(e.values[k][1], bool(want[k % 4][1])) << "cycle " << k;
  }
}

TEST(Design, OutputSequenceOfADesignWithoutInputsRepeats) {
  // lfsr8 (x^8 + x^6 + x^5 + x^4 + 1 from 8'h01) walks all 255 non-zero states before it repeats;
  // the divide-by-4 repeats every 4. A sequence with a prefix counts the prefix too; one that does
  // not repeat within its second half gives nothing.
  const std::string rtl = test::case_path("designs/lfsr8.v");
  design::Netlist n;
  n.top = "lfsr8";
  n.source = rtl;
  n.ports = {{"clk", true, {"clk"}}, {"q", false, {"q[0]", "q[1]", "q[2]", "q[3]", "q[4]", "q[5]", "q[6]", "q[7]"}}};
  auto e = design::simulate_rtl(rtl, n, "clk", design::make_stimulus(n, "clk", defaults::kMaxDesignCycles), test::fresh_dir("design-period"));
  EXPECT_EQ(design::cycles_to_repeat(e.values), 255);
  using V = std::vector<std::vector<bool>>;
  V seq = {{false}, {false}, {true}, {false}, {true}, {true}, {false}, {true}, {true}, {false}, {true}, {true}};
  EXPECT_EQ(design::cycles_to_repeat(seq), 2 + 3);  // 0 0 | 1 0 1, then 1 0 1 ...
  V ramp;
  for (int k = 0; k < 16; ++k) ramp.push_back({bool(k & 1), bool(k & 2), bool(k & 4), bool(k & 8)});
  EXPECT_FALSE(design::cycles_to_repeat(ramp).has_value());
}

TEST(Design, StimulusIsRepeatableAndCoversBothValues) {
  design::Netlist n;
  n.ports = {{"clk", true, {"clk"}}, {"a", true, {"a[0]", "a[1]"}}, {"s", false, {"s"}}};
  auto a = design::make_stimulus(n, "clk", 32), b = design::make_stimulus(n, "clk", 32);
  EXPECT_EQ(a.values, b.values);
  int ones = 0;
  for (auto& v : a.values) ones += v[0] + v[1];
  EXPECT_GT(ones, 16);
  EXPECT_LT(ones, 48);
}

TEST(Design, FunctionCheckNamesTheCycleAndSignal) {
  design::Expected e;
  e.outputs = {"q[0]", "q[1]"};
  e.values = {{true, false}, {false, false}, {true, true}};
  // Full level Vswing/2 = 0.3 V: 0.2 V is settled, 0.1 V is not (under half), a wrong sign fails.
  auto ok = design::check_function(e, {{0.3, -0.3}, {-0.2, -0.25}, {0.29, 0.3}}, 0.6);
  EXPECT_TRUE(ok.pass);
  auto late = design::check_function(e, {{0.3, -0.3}, {-0.2, -0.25}, {0.29, 0.1}}, 0.6);
  EXPECT_FALSE(late.pass);
  EXPECT_EQ(late.fail_cycle, 2);
  EXPECT_EQ(late.fail_signal, "q[1]");
  auto wrong = design::check_function(e, {{0.3, -0.3}, {0.2, -0.25}, {0.29, 0.3}}, 0.6);
  EXPECT_EQ(wrong.fail_cycle, 1);
  EXPECT_NE(wrong.first_failure.find("wrong sign"), std::string::npos) << wrong.first_failure;
}

TEST(Design, FmaxBisectionClosesOnTheBoundary) {
  const double boundary = 377e-12;
  int calls = 0;
  auto trial = [&](double t) {
    ++calls;
    return design::Verdict{t >= boundary, t >= boundary ? "" : "late"};
  };
  auto f = design::bisect_fmax(trial, 450e-12, {320e-12, 200e-12}, 0.01, "test");
  EXPECT_GE(f.t_pass_s, boundary);
  EXPECT_LT(f.t_fail_s, boundary);
  EXPECT_LE((f.t_pass_s - f.t_fail_s) / f.t_pass_s, 0.01);
  EXPECT_EQ(f.trials, calls);
  // A lower guess that passes becomes the passing end; none failing is an error.
  EXPECT_THROW(design::bisect_fmax(trial, 450e-12, {400e-12}, 0.01, "test"), Error);
  EXPECT_THROW(design::bisect_fmax(trial, 300e-12, {200e-12}, 0.01, "test"), Error);
}

TEST(Design, ParsesOpenStaPathsAndPower) {
  // Lines of an OpenSTA 3.1 report (tcl/design.tcl on counter4_en) as input.
  const std::string setup =
      "Startpoint: en (input port clocked by clk)\n"
      "     Cap     Slew    Delay     Time   Description\n"
      "                     0.000    0.000   clock clk (rise edge)\n"
      "                     0.000    0.000   clock network delay (propagated)\n"
      "                    30.000   30.000 ^ input external delay\n"
      "  56.511   20.000    0.000   30.000 ^ en (in)\n"
      "  56.511  204.249  126.584  156.584 ^ u0/Z (scl_and2_r)\n"
      "          119.472    0.000  688.041 v u7/D (scl_dff_r)\n"
      "                            688.041   data arrival time\n"
      "                            163.209   slack (MET)\n";
  auto p = design::parse_path_report(setup, 30e-12, "test");
  EXPECT_EQ(p.start().pin, "en");
  EXPECT_EQ(p.end().pin, "u7/D");
  EXPECT_FALSE(p.end().rise);
  EXPECT_NEAR(p.delay_s(), 688.041e-12, 1e-15);  // from the clock edge at the source
  EXPECT_NEAR(p.slack_s, 163.209e-12, 1e-15);
  design::StaDesign r;
  design::parse_power("Total                0.000000e+00 4.0e-05 1.200020e-03 1.240020e-03 100.0%\n", r, "test");
  EXPECT_DOUBLE_EQ(r.leakage_w, 1.200020e-03);
  EXPECT_DOUBLE_EQ(r.power_w, 1.240020e-03);
}

TEST(Design, LevelShifterOutputSitsOneLevelShiftBelowTheBuffer) {
  // Both cells biased as their Liberty is (Sizer::library_bias at tt), A = 1 at the upper levels.
  static spice::Engine eng(kit::find_kit(), cache::Cache(test::fresh_dir("design-ls-cache")));
  const auto& tt = test::tt_corner();
  sizing::Sizer sb(eng, tt, catalog().cell("scl_buf_r")), sl(eng, tt, catalog().cell("scl_ls_r"));
  const auto pb = sb.library_bias(), pl = sl.library_bias();
  const std::string deck = deck::render_file(
      test::case_path("ls_levels.sp"), {{"models", kit::model_lines(tt)},
                                        {"vdd", "1.2"},
                                        {"cells_dir", deck::project_dir() + "/cells"},
                                        {"vbn_buf", format_double(pb.params.at("vbn"))},
                                        {"vbn_ls", format_double(pl.params.at("vbn"))}});
  const auto m = eng.measure(deck, "ls_levels");
  const double shift = catalog().cell("scl_ls_r").family.level_shift_v;
  // The buffer gives the upper levels (1.2 / 1.2 - Vswing/2); the shifter the same shifted by R_D Iss =
  // Vswing/2 = level_shift_v within 5 % (its common-mode resistor is sized for that shift, sizer.cpp).
  EXPECT_NEAR(m.at("ebc_buf_hi"), 1.2, 0.01);
  EXPECT_NEAR(m.at("ebc_buf_hi") - m.at("ebc_ls_hi"), shift, 0.05 * shift);
  EXPECT_NEAR(m.at("ebc_buf_lo") - m.at("ebc_ls_lo"), shift, 0.05 * shift);
  EXPECT_NEAR(m.at("ebc_ls_hi") - m.at("ebc_ls_lo"), m.at("ebc_buf_hi") - m.at("ebc_buf_lo"), 0.02);
}

TEST(Design, CaptureWindowIsTheLibertysTenPercentPushout) {
  // Reference: u7 rises in 180 ps and falls in 170 ps at the relaxed period.
  auto ref = design::c2q_reference({{"u7", 1, 179e-12, true}, {"u7", 3, 181e-12, true}, {"u7", 2, 170e-12, false}});
  EXPECT_NEAR(ref.at({"u7", true}), 180e-12, 1e-15);
  // 197 ps rising is 1.094 x: inside; 188 ps falling is 1.106 x: outside, and named by cycle.
  auto c = design::check_capture({{"u7", 4, 197e-12, true}, {"u7", 2, 188e-12, false}, {"u9", 1, 300e-12, true}}, ref,
                                 design::kCapturePushout);
  EXPECT_FALSE(c.pass);
  EXPECT_EQ(c.checked, 2);  // u9 has no reference
  EXPECT_NE(c.first_failure.find("cycle 2, u7/Q fall"), std::string::npos) << c.first_failure;
  EXPECT_NEAR(c.worst_ratio, 188.0 / 170.0, 1e-9);
  EXPECT_TRUE(design::check_capture({{"u7", 4, 197e-12, true}}, ref, design::kCapturePushout).pass);
}

// ---- dynamic power (issue 21 item 5) ----------------------------------------------------------------

namespace {

// div4 as Yosys maps it onto our library: two flip-flops and an inverter, no data input.
const char* kDiv4Mapped =
    "module div4 (clk, q);\n"
    "  input clk;\n"
    "  output [1:0] q;\n"
    "  (* init = 2'b00 *) wire [1:0] q;\n"
    "  wire n5;\n"
    "  scl_inv_r u0 (.A(q[1]), .Z(n5));\n"
    "  scl_dff_r u1 (.CK(clk), .D(n5), .Q(q[0]));\n"
    "  scl_dff_r u2 (.CK(clk), .D(q[0]), .Q(q[1]));\n"
    "endmodule\n";

std::string sample_lib_tt() { return deck::project_dir() + "/samples/ebcml_tt_1p20V_25C.lib"; }

}  // namespace

// OpenSTA's report_power lines (tcl/design_power.tcl) as input: the Total line is read; a pin given an
// activity that OpenSTA did not take as given, or an instance pin the propagation never reached, is
// an error naming the log.
TEST(Design, ParsesOpenStaPowerAndRefusesActivitiesNotTaken) {
  const std::string power =
      "EBC_POWER\n"
      "Total                -8.920066e-05 9.158085e-05 1.201262e-03 1.203642e-03 100.0%\n"
      "EBC_ACTIVITY\n";
  const std::vector<design::PinActivity> given = {{"u1/Q", false, 0.5, 0.5}, {"en", true, 0.25, 0.4}};
  const auto p = design::parse_sta_power(power +
                                             "EBC_ACT u1/CK 4.81e+09 0.500 propagated\n"
                                             "EBC_ACT u1/Q 1.20e+09 0.500 user\n",
                                         given, "sta_power.log");
  EXPECT_DOUBLE_EQ(p.internal_w, -8.920066e-05);
  EXPECT_DOUBLE_EQ(p.switching_w, 9.158085e-05);
  EXPECT_DOUBLE_EQ(p.leakage_w, 1.201262e-03);
  EXPECT_DOUBLE_EQ(p.dynamic_w(), -8.920066e-05 + 9.158085e-05);
  // OpenSTA 3.1 with the real clock in a design without data inputs: nothing visited, nothing used.
  try {
    design::parse_sta_power(power + "EBC_ACT u1/Q 0.00000e+00 0.000 unknown\n", given, "sta_power.log");
    FAIL() << "an activity not taken passed";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("sta_power.log: OpenSTA did not take the activity given for u1/Q (origin unknown)"),
              std::string::npos)
        << e.what();
  }
  try {
    design::parse_sta_power(power + "EBC_ACT u1/Q 1.2e+09 0.500 user\nEBC_ACT u0/A 0 0 unknown\n", given, "sta_power.log");
    FAIL() << "an unreached pin passed";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("did not reach u0/A"), std::string::npos) << e.what();
  }
}

// The pins OpenSTA is given: the driver of every net but the clock's, an input port by its name, an
// instance output as inst/pin; edges per cycle and duty as the run measured them.
TEST(Design, PinActivitiesAreTheDriversOfEveryNetButTheClock) {
  std::vector<design::NetWire> wires(3);
  wires[0].net = "clk";
  wires[0].driver = {"", "clk"};
  wires[1].net = "en";
  wires[1].driver = {"", "en"};
  wires[2].net = "q[0]";
  wires[2].driver = {"u7", "Q"};
  const std::map<std::string, design::NetActivity> nets = {{"en", {6, 0.25}}, {"q[0]", {12, 0.5}}};
  const auto a = design::pin_activities(wires, nets, 24, "clk", "deck");
  ASSERT_EQ(a.size(), 2u);
  EXPECT_EQ(a[0].name, "en");
  EXPECT_TRUE(a[0].port);
  EXPECT_DOUBLE_EQ(a[0].edges_per_cycle, 6.0 / 24);
  EXPECT_DOUBLE_EQ(a[0].duty, 0.25);
  EXPECT_EQ(a[1].name, "u7/Q");
  EXPECT_FALSE(a[1].port);
  EXPECT_DOUBLE_EQ(a[1].edges_per_cycle, 12.0 / 24);
  // a net the run measured nothing for
  EXPECT_THROW(design::pin_activities(wires, {{"en", {6, 0.25}}}, 24, "clk", "deck"), Error);
}

// The error is relative to the magnitude of ngspice's dynamic power, which may be negative (the
// supply then gives less than the held states draw): OpenSTA above ngspice is positive either way.
TEST(Design, DynamicErrorIsSignedByWhichToolIsHigher) {
  EXPECT_GT(design::dynamic_err_pct(-7e-6, -21e-6), 0);
  EXPECT_LT(design::dynamic_err_pct(-30e-6, -21e-6), 0);
  EXPECT_GT(design::dynamic_err_pct(30e-6, 21e-6), 0);
  EXPECT_NEAR(design::dynamic_err_pct(-21e-6 * 0.9, -21e-6), design::dynamic_err_pct(21e-6 * 1.1, 21e-6), 1e-9);
  EXPECT_DOUBLE_EQ(design::dynamic_err_pct(5e-6, 5e-6), 0.0);
}

// The divide-by-4 on the sample library at tt as `ebcml design` runs it (no fmax), its dynamic power
// part: the check run's activities are the divider's (each of its three nets changes on every other
// clock edge, high half the time); OpenSTA with the real clock took no activity in a design without
// data inputs, with the run's activities it does; the static run's half periods that hold the same
// counter state (8 half periods apart) give the same static power within the drift the run states;
// the static run is the check run's netlist (same instances, wires, loads and biases).
TEST(Design, DivideByFourDynamicPowerRun) {
  const std::string dir = test::fresh_dir("design-dynamic");
  write_file_atomic(dir + "/div4_mapped.v", kDiv4Mapped);
  design::DesignInput in;
  in.rtl = test::case_path("designs/div4.v");
  in.netlist = design::read_netlist(dir + "/div4_mapped.v", "div4", dir + "/read").netlist;
  const int cycles = defaults::kMinDesignCycles;
  in.stim = design::make_stimulus(in.netlist, "clk", cycles);
  in.expected = design::simulate_rtl(in.rtl, in.netlist, "clk", in.stim, dir + "/rtl");
  design::DesignOptions o;
  o.fmax = false;
  spice::Engine eng(kit::find_kit(), cache::Cache(dir + "/cache"));
  const auto r = design::run_design(eng, test::tt_corner(), catalog(), in, sample_lib_tt(), o, dir + "/run");
  ASSERT_TRUE(r.error.empty()) << r.error;
  ASSERT_TRUE(r.function.pass) << r.function.first_failure;
  ASSERT_TRUE(r.power_measured);

  ASSERT_EQ(r.check_run.activity.size(), 3u);  // q[0], q[1], the inverter's output; not the clock
  for (auto& [net, a] : r.check_run.activity) {
    EXPECT_EQ(a.toggles, cycles / 2) << net;
    EXPECT_NEAR(a.duty, 0.5, 0.05) << net;
  }
  EXPECT_EQ(r.sta.internal_w, 0.0);
  EXPECT_EQ(r.sta.switching_w, 0.0);
  EXPECT_GT(r.sta_power.switching_w, 0.0);
  EXPECT_NE(r.sta_power.internal_w, 0.0);

  const auto& h = r.static_run.half_w;
  ASSERT_EQ(h.size(), size_t(2 * cycles));
  double drift = 0;
  for (double d : r.static_run.drift_w) drift = std::max(drift, std::fabs(d));
  for (size_t k = 8; k + 8 < h.size(); ++k) EXPECT_NEAR(h[k], h[k + 8], drift) << "half period " << k;
  EXPECT_GT(r.static_run.tper_s, r.check_run.tper_s);

  // The netlist part of the two decks: everything but the period, the transient and the measures.
  design::SpiceNetlist sn(in.netlist, catalog(), r.net_wires);
  std::map<std::string, design::CellBias> biases;
  for (auto& [cell, k] : r.counts) biases[cell] = {0.5, 0.6};
  const auto ss = design::spice_setup(test::tt_corner(), catalog(), in, sn, biases, o);
  auto elements = [](const std::string& deck) {
    std::string e;
    for (auto& l : split_lines(deck))
      if (!l.empty() && (l[0] == 'X' || l[0] == 'C' || l[0] == 'R' || l.rfind("VBN", 0) == 0 || l.rfind("VSUP", 0) == 0))
        e += l + "\n";
    return e;
  };
  const std::string check = elements(design::design_deck(ss, r.check_run.tper_s, std::nullopt));
  EXPECT_FALSE(check.empty());
  EXPECT_EQ(elements(design::static_deck(ss, r.static_run.tper_s, o.static_hold_s / 4)), check);
}
