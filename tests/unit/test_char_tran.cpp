// Combinational arcs of kit cells through the real engine (ngspice), on small grids.
#include <gtest/gtest.h>

#include "char/characterize.h"
#include "char/tran_arc.h"
#include "char_test_support.h"
#include "util/error.h"

using namespace ebcml;

TEST(CharTran, InverterDelayGrowsWithLoadAndTransitionAndIsNegativeUnate) {
  auto eng = test::fresh_engine("char-inv");
  auto o = test::tt_options();
  o.transitions_s = {20e-12, 300e-12};
  o.loads_f = {2e-15, 40e-15};
  auto r = chr::characterize(*eng, test::kit_cell("sg13g2_inv_1"), o);
  const liberty::Pin* y = nullptr;
  for (auto& p : r.cell.pins)
    if (p.name == "Y") y = &p;
  ASSERT_NE(y, nullptr);
  ASSERT_EQ(y->timing.size(), 1u);
  const auto& arc = y->timing[0];
  EXPECT_EQ(arc.related_pin, "A");
  EXPECT_EQ(arc.timing_sense, "negative_unate");
  for (auto* t : {&*arc.cell_fall, &*arc.cell_rise, &*arc.fall_transition, &*arc.rise_transition}) {
    const auto& v = t->values;
    EXPECT_GT(v[0][1], v[0][0]);  // more load, later
    EXPECT_GT(v[1][1], v[1][0]);
    EXPECT_GT(v[0][0], 0.0);
  }
  EXPECT_GT(arc.cell_fall->values[1][0], arc.cell_fall->values[0][0]);  // slower input, later
  EXPECT_GT(arc.cell_fall->values[1][1], arc.cell_fall->values[0][1]);
  // A 0.74/1.12 um gate at L = 0.13 um: a few fF, not tenths and not tens.
  const double cap = r.cell.pins[0].name == "A" ? r.cell.pins[0].capacitance_f : r.cell.pins[1].capacitance_f;
  EXPECT_GT(cap, 1e-15);
  EXPECT_LT(cap, 10e-15);
}

TEST(CharTran, ADirectionContradictingTheFunctionIsAnErrorNamingTheDeck) {
  auto eng = test::fresh_engine("char-sense");
  auto o = test::tt_options();
  o.transitions_s = {50e-12};
  o.loads_f = {5e-15};
  // The inverter's output falls on a rising A; claiming positive_unate must fail, not pass.
  try {
    chr::measure_tran_arc(*eng, test::kit_cell("sg13g2_inv_1"), "A", "Y", {}, +1, o);
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("tran_arc.sp"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("falls on a rising A"), std::string::npos) << e.what();
  }
}

TEST(CharTran, NandSideInputHeldLowIsNotSensitisedAndSaysSo) {
  auto eng = test::fresh_engine("char-nand");
  auto o = test::tt_options();
  o.transitions_s = {50e-12};
  o.loads_f = {5e-15};
  EXPECT_THROW(chr::measure_tran_arc(*eng, test::kit_cell("sg13g2_nand2_1"), "A", "Y", {{"B", false}}, -1, o), Error);
  auto m = chr::measure_tran_arc(*eng, test::kit_cell("sg13g2_nand2_1"), "A", "Y", {{"B", true}}, -1, o);
  EXPECT_GT(m.cell_fall.values[0][0], 0.0);
}

// The project's own differential cell: pin A is the pair A_P/A_N driven by two opposite ramps, Z
// is read as v(Z_P) - v(Z_N); the engine needs nothing else from the cell than its CellSpec.
TEST(CharTran, DifferentialSclBufferIsCharacterisedThroughItsPairs) {
  cells::CellSpec c;
  c.name = "scl_buf_r";
  c.subckt = "scl_buf_r";
  c.netlist = deck::project_dir() + "/cells/scl_buf_r.sp";
  c.ports = {"A_P", "A_N", "Z_P", "Z_N", "VDD", "VSS", "VBN"};
  c.pins = {{"A", true, false, true, "A_P", "A_N"}, {"Z", false, false, true, "Z_P", "Z_N"}};
  c.supplies_v = {{"VDD", 1.2}, {"VSS", 0.0}};
  c.bias_v = {{"VBN", 0.55}};   // a tail current of some hundred uA; the test needs only a full switch
  c.in_levels = {0.9, 1.2};     // cells.yaml: upper level, Vswing/2 = 0.3 V per side
  c.out_levels = {0.9, 1.2};
  c.functions = {{"Z", "A"}};
  auto eng = test::fresh_engine("char-scl");
  auto o = test::tt_options();
  o.transitions_s = {20e-12};
  o.loads_f = {2e-15, 20e-15};
  auto r = chr::characterize(*eng, c, o);
  const liberty::Pin* z = nullptr;
  const liberty::Pin* a = nullptr;
  for (auto& p : r.cell.pins) (p.name == "Z" ? z : a) = &p;
  ASSERT_TRUE(z && a);
  ASSERT_EQ(z->timing.size(), 1u);
  EXPECT_EQ(z->timing[0].timing_sense, "positive_unate");
  const auto& cr = z->timing[0].cell_rise->values[0];
  const auto& cf = z->timing[0].cell_fall->values[0];
  EXPECT_GT(cr[0], 0.0);
  EXPECT_GT(cr[1], cr[0]);
  EXPECT_GT(cf[1], cf[0]);
  // Per-side capacitance of a 24 um pair gate, fF range.
  EXPECT_GT(a->capacitance_f, 1e-15);
  EXPECT_LT(a->capacitance_f, 100e-15);
}
