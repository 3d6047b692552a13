// Setup and hold of the kit's sg13g2_dfrbp_1 by in-session bisection: the boundary lies inside the
// bracket, and re-simulating just either side of it (at the reported ends and one resolution step
// beyond) flips the pass-fail outcome.
#include <gtest/gtest.h>

#include <cmath>

#include "char/constraint.h"
#include "char/seq_layout.h"
#include "char_test_support.h"

using namespace ebcml;

namespace {

constexpr double kRes = 1e-12;

chr::CharOptions options() {
  auto o = test::tt_options();
  o.transitions_s = {50e-12};
  o.loads_f = {2e-15};
  o.constraint_data_s = {50e-12};
  o.constraint_clock_s = {50e-12};
  o.constraint_load_f = 2e-15;
  o.resolution_s = kRes;
  return o;
}


void check(chr::Check which) {
  auto eng = test::fresh_engine(which == chr::Check::Setup ? "char-setup" : "char-hold");
  auto o = options();
  auto c = test::kit_cell("sg13g2_dfrbp_1");
  chr::ConstraintJob job{which, true, 0};
  auto col = chr::measure_constraint(*eng, c, job, o);
  ASSERT_EQ(col.passfail.size(), 1u);
  const double value = col.passfail[0], width = col.passfail_width[0];
  EXPECT_LE(width, kRes);
  EXPECT_GT(width, 0.0);
  // Inside the bracket the search started from.
  auto l = chr::seq_layout(50e-12, 50e-12, 2e-15, false, o);
  EXPECT_LT(std::abs(value), l.span);
  // The pushout criterion is stricter: it never allows less time than pass-fail.
  EXPECT_GE(col.pushout[0], value - kRes);
  EXPECT_GT(col.ref_c2q[0], 10e-12);
  // Offsets on the data axis: setup = clock - data, hold = data - clock; fail lies towards the
  // clock edge from the pass end (later data for setup, earlier data for hold).
  const bool setup = which == chr::Check::Setup;
  const double pass_off = setup ? -value : value;
  const double fail_off = setup ? pass_off + width : pass_off - width;
  const double step = setup ? kRes : -kRes;  // towards failing
  auto q = test::probe(*eng, c, job, o, {pass_off - step, pass_off, fail_off, fail_off + step});
  // The probe reads v(Q) - v(mid-level reference), +-0.6 V at 1.2 V. Rising data: setup stores 1
  // (Q goes low -> high); hold stores the 0 held before the data rises (high -> low).
  const double q_old = setup ? -0.6 : 0.6, q_new = -q_old;
  auto passes = [&](double v) { return (v - q_old) / (q_new - q_old) >= 0.9; };
  EXPECT_TRUE(passes(q[0])) << "Q=" << q[0];
  EXPECT_TRUE(passes(q[1])) << "Q=" << q[1];
  EXPECT_FALSE(passes(q[2])) << "Q=" << q[2];
  EXPECT_FALSE(passes(q[3])) << "Q=" << q[3];
}

}  // namespace

TEST(CharConstraint, SetupBisectionBoundaryFlipsWithinOneResolutionStep) { check(chr::Check::Setup); }

TEST(CharConstraint, HoldBisectionBoundaryFlipsWithinOneResolutionStep) { check(chr::Check::Hold); }
