// Liberty functions and arc planning: which inputs pass through in which states, with which sense.
#include <gtest/gtest.h>

#include "char/arc_plan.h"
#include "char/logic_function.h"
#include "util/error.h"

using namespace ebcml;
using namespace ebcml::chr;

TEST(CharLogic, EvaluatesLibertyOperators) {
  LogicFunction mux("(!S*A0)+(S*A1)", "mux");
  EXPECT_TRUE(mux.eval({{"S", false}, {"A0", true}, {"A1", false}}));
  EXPECT_FALSE(mux.eval({{"S", true}, {"A0", true}, {"A1", false}}));
  LogicFunction x("\"(A^B)\"", "xor");
  EXPECT_TRUE(x.eval({{"A", true}, {"B", false}}));
  EXPECT_FALSE(x.eval({{"A", true}, {"B", true}}));
  LogicFunction j("A B' | 0", "juxtaposition");  // A AND (NOT B) OR 0
  EXPECT_TRUE(j.eval({{"A", true}, {"B", false}}));
  EXPECT_FALSE(j.eval({{"A", true}, {"B", true}}));
  EXPECT_THROW(LogicFunction("(A*B", "bad"), Error);
  EXPECT_THROW(mux.eval({{"S", true}}), Error);  // A0/A1 unassigned
}

namespace {

cells::CellSpec comb_cell(const std::string& fn, const std::vector<std::string>& ins) {
  cells::CellSpec c;
  c.name = "t";
  c.netlist = "t.sp";
  for (auto& i : ins) c.pins.push_back({i, true, false, false, i, ""});
  c.pins.push_back({"Y", false, false, false, "Y", ""});
  c.functions["Y"] = fn;
  return c;
}

}  // namespace

TEST(CharLogic, NandIsNegativeUnateInBothInputs) {
  auto arcs = plan_combinational(comb_cell("!(A*B)", {"A", "B"}));
  ASSERT_EQ(arcs.size(), 2u);
  for (auto& a : arcs) {
    EXPECT_EQ(a.sense, -1);
    EXPECT_EQ(a.when, "");
    ASSERT_EQ(a.states.size(), 1u);  // the other input must be 1
    EXPECT_TRUE(a.states[0].begin()->second);
  }
}

TEST(CharLogic, XorGetsOneUnateArcPerStateOfTheOtherInput) {
  auto arcs = plan_combinational(comb_cell("(A^B)", {"A", "B"}));
  ASSERT_EQ(arcs.size(), 4u);
  int pos = 0, neg = 0;
  for (auto& a : arcs) {
    ASSERT_EQ(a.states.size(), 1u);
    bool other = a.states[0].begin()->second;
    // Other input 0: the output follows; 1: it inverts.
    EXPECT_EQ(a.sense, other ? -1 : +1) << a.related << " when " << a.when;
    EXPECT_EQ(a.when, std::string(other ? "" : "!") + (a.related == "A" ? "B" : "A"));
    (a.sense > 0 ? pos : neg)++;
  }
  EXPECT_EQ(pos, 2);
  EXPECT_EQ(neg, 2);
}

TEST(CharLogic, MuxDataInputsAreUnateAndSelectIsPerState) {
  auto arcs = plan_combinational(comb_cell("(!S*A0)+(S*A1)", {"A0", "A1", "S"}));
  int s_arcs = 0;
  for (auto& a : arcs) {
    if (a.related == "S") {
      ++s_arcs;
      // S passes only when A0 != A1; rising S selects A1.
      bool a1 = a.states[0].at("A1");
      EXPECT_NE(a.states[0].at("A0"), a1);
      EXPECT_EQ(a.sense, a1 ? +1 : -1);
      EXPECT_FALSE(a.when.empty());
    } else {
      EXPECT_EQ(a.sense, +1);
      EXPECT_EQ(a.when, "");
      EXPECT_EQ(a.states.size(), 2u);  // the other data input either way; the worst is kept
    }
  }
  EXPECT_EQ(s_arcs, 2);
}
