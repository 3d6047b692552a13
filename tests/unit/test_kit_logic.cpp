// The kit cell logic model (Liberty ff / latch / statetable / three_state read from the kit's typ
// library) and the plans made from it: each property below is the cell's documented behaviour
// (the kit's Verilog models say the same), checked on the model the kit reference plans with.
#include <gtest/gtest.h>

#include <filesystem>

#include "char/kit_logic.h"
#include "char/kit_scenario.h"
#include "char/kit_study.h"
#include "deck/render.h"
#include "kit/corner.h"
#include "kit/kit.h"
#include "liberty/reader.h"

using namespace ebcml;
using namespace ebcml::chr;

namespace {

const liberty::LibertyFile& kit_typ_lib() {
  static auto f = liberty::LibertyFile::read(kit::find_kit().stdcell_lib_dir() + "/sg13g2_stdcell_typ_1p20V_25C.lib");
  return f;
}

KitLogic::Vec vec(const KitLogic& m, const std::map<std::string, bool>& v) {
  KitLogic::Vec x = 0;
  for (auto& [p, b] : v) x = m.with(x, p, b);
  return x;
}

const KitCheckPlan& plan_check(const KitCellPlan& p, const std::string& pin, const std::string& type, bool rise) {
  for (auto& c : p.checks)
    if (c.arc.pin == pin && c.arc.timing_type == type && c.constrained_rise == rise) return c;
  throw std::runtime_error("no check " + pin + " " + type);
}

}  // namespace

TEST(KitLogic, ResetFlopCapturesOnTheRisingClockAndClearsAsynchronously) {
  KitLogic m(kit_typ_lib(), "sg13g2_dfrbp_1");
  auto a = vec(m, {{"CLK", false}, {"D", true}, {"RESET_B", true}});
  auto b = vec(m, {{"CLK", true}, {"D", true}, {"RESET_B", true}});
  auto s = m.power_up(a);
  EXPECT_EQ(m.output("Q", s, a), Logic::X);
  s = m.step(s, a, b);
  EXPECT_EQ(m.output("Q", s, b), Logic::L1);
  EXPECT_EQ(m.output("Q_N", s, b), Logic::L0);
  auto c = m.with(b, "RESET_B", false);
  s = m.step(s, b, c);
  EXPECT_EQ(m.output("Q", s, c), Logic::L0);
}

TEST(KitLogic, NegativeLatchIsTransparentWhileGateNIsLow) {
  KitLogic m(kit_typ_lib(), "sg13g2_dllrq_1");
  auto open = vec(m, {{"GATE_N", false}, {"D", true}, {"RESET_B", true}});
  auto s = m.power_up(open);
  EXPECT_EQ(m.output("Q", s, open), Logic::L1);
  auto closed = m.with(open, "GATE_N", true);
  s = m.step(s, open, closed);
  auto d0 = m.with(closed, "D", false);
  s = m.step(s, closed, d0);
  EXPECT_EQ(m.output("Q", s, d0), Logic::L1);  // holds while closed
}

TEST(KitLogic, ClockGateStatetablePassesTheClockOnlyWhenEnabledWhileLow) {
  KitLogic m(kit_typ_lib(), "sg13g2_lgcp_1");
  EXPECT_EQ(m.kind_name(), "statetable");
  auto lo = vec(m, {{"CLK", false}, {"GATE", true}});
  auto s = m.power_up(lo);
  auto hi = m.with(lo, "CLK", true);
  s = m.step(s, lo, hi);
  EXPECT_EQ(m.output("GCLK", s, hi), Logic::L1);
  auto gate0 = m.with(hi, "GATE", false);  // GATE falls while CLK is high: held
  s = m.step(s, hi, gate0);
  EXPECT_EQ(m.output("GCLK", s, gate0), Logic::L1);
}

TEST(KitLogic, ThreeStateBufferFloatsWhenTeBIsHigh) {
  KitLogic m(kit_typ_lib(), "sg13g2_ebufn_2");
  auto on = vec(m, {{"A", true}, {"TE_B", false}});
  auto s = m.power_up(on);
  EXPECT_EQ(m.output("Z", s, on), Logic::L1);
  auto off = m.with(on, "TE_B", true);
  s = m.step(s, on, off);
  EXPECT_EQ(m.output("Z", s, off), Logic::Z);
  EXPECT_EQ(s.held.at(0), Logic::L1);  // the load keeps the last driven level
}

TEST(KitLogic, BothAsyncControlsFollowClearPresetVar) {
  KitLogic m(kit_typ_lib(), "sg13g2_sdfbbp_1");
  auto v = vec(m, {{"RESET_B", false}, {"SET_B", false}});
  auto s = m.power_up(v);
  EXPECT_EQ(m.output("Q", s, v), Logic::L1);  // clear_preset_var1 : H
  EXPECT_EQ(m.output("Q_N", s, v), Logic::L0);
}

TEST(KitScenario, FlopSetupSwitchesOnTheClockAndHoldToo) {
  KitLogic m(kit_typ_lib(), "sg13g2_dfrbp_1");
  auto p = plan_kit_cell(m, kit_typ_lib(), "sg13g2_dfrbp_1");
  const auto& su = plan_check(p, "D", "setup_rising", true);
  EXPECT_EQ(su.outcome, KitCheckPlan::Outcome::Switching);
  EXPECT_FALSE(su.trigger_constrained);  // the clock edge moves Q
  EXPECT_EQ(su.out_pass, Logic::L1);
  const auto& rm = plan_check(p, "RESET_B", "removal_rising", true);
  EXPECT_EQ(rm.outcome, KitCheckPlan::Outcome::Holding);  // Q must stay cleared
  const auto& mpw = plan_check(p, "RESET_B", "min_pulse_width", false);
  EXPECT_EQ(mpw.outcome, KitCheckPlan::Outcome::Switching);
}

TEST(KitScenario, LatchSetupIsTriggeredByTheDataEdge) {
  KitLogic m(kit_typ_lib(), "sg13g2_dlhq_1");
  auto p = plan_kit_cell(m, kit_typ_lib(), "sg13g2_dlhq_1");
  const auto& su = plan_check(p, "D", "setup_falling", false);
  EXPECT_TRUE(su.trigger_constrained);
  EXPECT_EQ(plan_check(p, "D", "hold_falling", true).outcome, KitCheckPlan::Outcome::Holding);
}

// A scan enable's edge selects D or SCD; the state planned is the one where the newly selected
// value moves Q the same way as SCE (captured by a setup's passing order, a hold's failing one),
// D=0 SCD=1 in all four checks: the kit's tables follow it (sg13g2_sdfrbpq_1 SCE hold at its 2 x 2
// corner: 4.3 / 6.2 % rise / fall against 14.4 / 23.7 % with the passing Q moving with SCE).
TEST(KitScenario, ScanEnableChecksSelectTheValueThatFollowsSce) {
  KitLogic m(kit_typ_lib(), "sg13g2_sdfrbpq_1");
  auto p = plan_kit_cell(m, kit_typ_lib(), "sg13g2_sdfrbpq_1");
  for (const char* type : {"setup_rising", "hold_rising"})
    for (bool rise : {true, false}) {
      const auto& c = plan_check(p, "SCE", type, rise);
      SCOPED_TRACE(std::string(type) + (rise ? " rise" : " fall") + ": " + c.state);
      EXPECT_NE(c.state.find("D=0"), std::string::npos);
      EXPECT_NE(c.state.find("SCD=1"), std::string::npos);
      EXPECT_EQ(c.outcome, KitCheckPlan::Outcome::Switching);
      // setup: the passing Q follows SCE; hold: the failing one does, so the passing Q goes against it
      const bool setup = std::string(type) == "setup_rising";
      EXPECT_EQ(c.out_pass, (setup == rise) ? Logic::L1 : Logic::L0);
    }
}

TEST(KitScenario, NonSeqSetupOfSetAgainstReset) {
  KitLogic m(kit_typ_lib(), "sg13g2_sdfbbp_1");
  auto p = plan_kit_cell(m, kit_typ_lib(), "sg13g2_sdfbbp_1");
  const auto& c = plan_check(p, "SET_B", "non_seq_setup_rising", true);
  // Both asserted hold Q at 1 (clear_preset_var1); SET_B released first leaves the clear alone: Q falls.
  EXPECT_EQ(c.out0, Logic::L1);
  EXPECT_EQ(c.out_pass, Logic::L0);
}

TEST(KitScenario, EveryTimingCellOfTheTypLibraryIsPlanned) {
  int cells = 0, groups = 0;
  for (auto* g : kit_typ_lib().library().children("cell")) {
    if (g->args.empty()) continue;
    const std::string name = g->args[0];
    if (!kit_no_timing_reason(kit_typ_lib(), name).empty()) continue;
    KitLogic m(kit_typ_lib(), name);
    auto p = plan_kit_cell(m, kit_typ_lib(), name);
    if (p.delays.empty() && p.checks.empty()) continue;
    ++cells;
    groups += static_cast<int>(p.delays.size() + p.checks.size());
    EXPECT_TRUE(p.notes.empty()) << name << ": " << p.notes.front();
    for (auto& d : p.delays) EXPECT_TRUE(!d.side_states.empty() || !d.tests.empty()) << name << " " << d.arc.pin;
  }
  EXPECT_EQ(cells, 74);
  EXPECT_GT(groups, 400);
}

// Every library the kit ships has a corner of the same name whose supply and temperature are the
// library's own (nom_voltage, nom_temperature): the kit reference simulates each at its own.
TEST(KitCorners, EveryShippedLibraryHasItsCorner) {
  auto corners = kit::load_corners(deck::project_dir() + "/corners.yaml");
  int n = 0;
  for (auto& e : std::filesystem::directory_iterator(kit::find_kit().stdcell_lib_dir())) {
    const std::string f = e.path().filename().string();
    if (e.path().extension() != ".lib") continue;
    // sg13g2_stdcell_typ_1p20V_25C.lib -> tt_1p20V_25C
    std::string rest = f.substr(std::string("sg13g2_stdcell_").size());
    rest = rest.substr(0, rest.size() - 4);
    const std::string proc = rest.substr(0, rest.find('_'));
    const std::string name = (proc == "typ" ? "tt" : proc == "slow" ? "ss" : "ff") + rest.substr(rest.find('_'));
    const auto& c = kit::find_corner(corners, name, "corners.yaml");
    EXPECT_EQ(chr::kit_lib_path(kit::find_kit(), name), e.path().string());
    auto L = liberty::LibertyFile::read(e.path().string());
    EXPECT_DOUBLE_EQ(c.vdd_v, std::stod(*L.library().attr("nom_voltage"))) << name;
    EXPECT_DOUBLE_EQ(c.temp_c, std::stod(*L.library().attr("nom_temperature"))) << name;
    ++n;
  }
  EXPECT_EQ(n, 6);
}
