// The sweep deck: the base deck, then decks/sweep.control filled with the points' vectors, the
// per-point parameter lines, the body and the outputs (spice/sweep.h).
#include <gtest/gtest.h>

#include "spice/sweep.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;

namespace {

spice::SweepSpec two_columns() {
  spice::SweepSpec s;
  s.name = "t";
  s.base_deck = "* base\n.param iss=1\nV1 a 0 1";
  s.columns = {{"iss", true, {1e-4, 2e-4, 3e-4}}, {"tstop", false, {1e-9, 2e-9, 3e-9}}};
  s.body = "tran 1p $&p_tstop\nmeas tran x find v(a) at=1n";
  s.outputs = {"x", "y"};
  return s;
}

// The deck's lines without SPICE comments.
std::vector<std::string> code_lines(const std::string& deck) {
  std::vector<std::string> out;
  for (auto& l : split_lines(deck))
    if (trim(l).rfind('*', 0) != 0) out.push_back(l);
  return out;
}

}  // namespace

TEST(SweepDeck, LoopsOverTheChosenRowsInOneSession) {
  auto lines = code_lines(spice::sweep_deck(two_columns(), {0, 2}));
  const std::vector<std::string> want = {
      ".param iss=1", "V1 a 0 1", ".control", "let pv_iss = vector(2)",
      "let pv_iss[0] = 0.0001", "let pv_iss[1] = 0.0003", "let pv_tstop = vector(2)", "let pv_tstop[0] = 1e-09",
      "let pv_tstop[1] = 3e-09", "let k = 0", "while k < 2", "  echo \"BEGIN $&k\"", "  let p_iss = pv_iss[k]",
      "  alterparam iss = $&p_iss", "  let p_tstop = pv_tstop[k]", "  reset", "  tran 1p $&p_tstop",
      "  meas tran x find v(a) at=1n", "  echo \"POINT $&k x=$&x y=$&y\"", "  destroy all", "  let k = k + 1", "end",
      "quit", ".endc", ".end"};
  EXPECT_EQ(lines, want);
}

TEST(SweepDeck, OneRowStillGetsTwoSlotsAndNoOutputs) {
  auto s = two_columns();
  s.outputs.clear();
  const std::string d = spice::sweep_deck(s, {1});
  EXPECT_NE(d.find("let pv_iss = vector(2)\nlet pv_iss[0] = 0.0002\n"), std::string::npos);
  EXPECT_NE(d.find("while k < 1\n"), std::string::npos);
  EXPECT_NE(d.find("  echo \"POINT $&k\"\n"), std::string::npos);
  EXPECT_EQ(d.substr(d.size() - 12), "\n.endc\n.end\n");
}

TEST(SweepDeck, RefusesABaseDeckWithItsOwnControlBlock) {
  auto s = two_columns();
  s.base_deck += "\n.control\nop\n.endc";
  EXPECT_THROW(spice::sweep_deck(s, {0}), Error);
}
