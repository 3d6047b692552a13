// The characterizer's side of issue 11 without ngspice: OpenSTA's bilinear reading of a table, the
// non-monotonic steps libcheck counts, the half-step re-measurement (a planted numerical step is
// fixed, a physical one is listed), the midpoint error bound, internal power less the switching
// energy OpenSTA adds, the limits taken from the characterised range.
#include <gtest/gtest.h>

#include <cmath>

#include "char/arc_error_bound.h"
#include "char/internal_power.h"
#include "char/slew_remeasure.h"
#include "liberty/limits.h"
#include "liberty/table_math.h"
#include "sample_library.h"

using namespace ebcml;

namespace {

liberty::Table grid(std::vector<double> i1, std::vector<double> i2, double (*f)(double, double)) {
  liberty::Table t{i1, i2, {}};
  for (double x : i1) {
    t.values.emplace_back();
    for (double y : i2) t.values.back().push_back(f(x, y));
  }
  return t;
}

// Delay with a physical dip at small input transitions: down from 5 to 20 ps, then up.
double dip(double tin, double cl) { return 20e-12 + 1e3 * cl + (tin < 15e-12 ? -0.1 * tin : 0.05 * tin - 2.25e-12); }

chr::ArcMeasurement measured_arc(double (*f)(double, double)) {
  chr::ArcMeasurement m;
  m.cell_rise = grid({5e-12, 20e-12, 60e-12, 150e-12}, {0, 10e-15, 30e-15}, f);
  m.cell_fall = m.cell_rise;
  m.rise_transition = grid({5e-12, 20e-12, 60e-12, 150e-12}, {0, 10e-15, 30e-15},
                           [](double tin, double cl) { return 10e-12 + 0.5 * tin + 2e3 * cl; });
  m.fall_transition = m.rise_transition;
  m.input_at_cross.rise_v = m.input_at_cross.fall_v = m.rise_energy = m.fall_energy = m.rise_transition;
  return m;
}

// A measurer that returns the smooth function, or at full step a planted error.
chr::PointMeasurer measurer_of(double (*f)(double, double)) {
  return [f](const std::vector<chr::ArcPoint>& pts, const std::string&) {
    std::vector<chr::PointEdges> out;
    for (auto& p : pts) {
      chr::PointEdges e;
      e.cell_rise = e.cell_fall = f(p.tin_s, p.cl_f);
      e.rise_transition = e.fall_transition = 10e-12 + 0.5 * p.tin_s + 2e3 * p.cl_f;
      out.push_back(e);
    }
    return out;
  };
}

}  // namespace

TEST(TableMath, InterpolatesBilinearlyAndExtrapolatesLinearly) {
  auto t = grid({1, 2, 4}, {10, 20}, [](double x, double y) { return 3 * x + 0.5 * y + 1; });
  EXPECT_DOUBLE_EQ(liberty::interpolate(t, 3, 15), 3 * 3 + 0.5 * 15 + 1);  // bilinear is exact on a plane
  EXPECT_DOUBLE_EQ(liberty::interpolate(t, 6, 30), 3 * 6 + 0.5 * 30 + 1);  // beyond the index: linear
  auto q = grid({0, 2}, {0, 2}, [](double x, double y) { return x * y; });
  EXPECT_DOUBLE_EQ(liberty::interpolate(q, 1, 1), 1.0);  // (0 + 0 + 0 + 4) / 4
}

TEST(TableMath, ReversedStepsAreTheTurnsOfALine) {
  EXPECT_TRUE(liberty::reversed_steps({1, 2, 3, 3, 4}).empty());
  auto s = liberty::reversed_steps({5, 4, 4, 6, 7, 6});
  ASSERT_EQ(s.size(), 2u);
  EXPECT_EQ(s[0], (std::pair<size_t, size_t>{2, 3}));  // down, then (after a flat step) up
  EXPECT_EQ(s[1], (std::pair<size_t, size_t>{4, 5}));
}

TEST(SlewRemeasure, NumericalStepIsFixedPhysicalStepIsListed) {
  // Physical: the dip is in the function itself, so every re-measurement reproduces it.
  auto m = measured_arc(dip);
  auto r = chr::remeasure_slew_steps(m, measurer_of(dip));
  EXPECT_EQ(r.steps, 6);  // one turn per load column, cell_rise and cell_fall
  EXPECT_EQ(r.reproduced_steps, 6);
  EXPECT_EQ(r.fixed_steps, 0);
  // The turn lies between 20 and 60 ps (index_1 positions 1 and 2), in every load column.
  EXPECT_TRUE(r.reproduced.count({"cell_rise", 1, 2}) && r.reproduced.count({"cell_rise", 2, 2}));
  // Numerical: a smooth arc with one planted bump that the finer step does not show.
  auto smooth = [](double tin, double cl) { return 20e-12 + 1e3 * cl + 0.05 * tin; };
  auto n = measured_arc(smooth);
  n.cell_rise.values[2][0] += 20e-12;
  auto q = chr::remeasure_slew_steps(n, measurer_of(smooth));
  EXPECT_EQ(q.steps, 1);
  EXPECT_EQ(q.fixed_steps, 1);
  EXPECT_TRUE(q.reproduced.empty());
  EXPECT_NEAR(n.cell_rise.values[2][0], smooth(60e-12, 0), 1e-18);  // the finer value replaced it
  EXPECT_NEAR(q.worst_change_s, 20e-12, 1e-15);
}

TEST(ArcErrorBound, MidpointErrorOfACurvedTableIsTheBilinearOne) {
  // d = x^2: at the midpoint between a and b, linear interpolation overshoots by (b - a)^2 / 4.
  auto sq = [](double tin, double) { return 1e10 * tin * tin; };
  auto m = measured_arc(sq);
  auto f = chr::delay_tables(measurer_of(sq));
  auto r = chr::measure_error_bound({{"cell_rise", &m.cell_rise}}, f, -1, true);
  EXPECT_EQ(r.bound.points, 3 * 2);
  const double worst = 1e10 * (150e-12 - 60e-12) * (150e-12 - 60e-12) / 4;  // the widest step
  EXPECT_NEAR(r.bound.worst_abs_s, worst, 1e-18);
  // Relative, the worst is the first step: (b - a)^2 / (a + b)^2 = 15^2 / 25^2.
  EXPECT_NEAR(*r.bound.worst_pct, 100.0 * 15 * 15 / (25 * 25), 1e-6);
  EXPECT_EQ(r.bound.repeat_s, 0.0);  // the fake measurer does not depend on the step
  EXPECT_EQ(chr::measure_error_bound({{"cell_rise", &m.cell_rise}}, f, 4, true).bound.points, 4);
}

TEST(ArcErrorBound, OneLoadColumnGivesPointsOnThatLoad) {
  // A one-value load index has no midpoint: every point lies on that load (it once read past the index).
  const auto mids = chr::midpoints(grid({5e-12, 300e-12}, {20e-15}, [](double, double) { return 0.0; }), -1);
  ASSERT_EQ(mids.size(), 1u);
  EXPECT_DOUBLE_EQ(mids[0].first, 152.5e-12);
  EXPECT_DOUBLE_EQ(mids[0].second, 20e-15);
}

TEST(InternalPower, SubtractsTheSwitchingEnergyOpenStaAdds) {
  liberty::Table e{{5e-12}, {0, 100e-15}, {{2e-15, 2e-15}}};
  auto p = chr::internal_power("A", "", e, e, 1.2);
  EXPECT_DOUBLE_EQ(p.rise_power->values[0][0], 2e-15);
  EXPECT_NEAR(p.fall_power->values[0][1], 2e-15 - 0.5 * 100e-15 * 1.44, 1e-24);
}

TEST(Limits, FromTheCharacterisedRangeAndLoweredWhereTheSlewRunsOut) {
  auto lib = test::sample_library();
  liberty::set_limits(lib, true);
  const auto& buf = lib.cells.front();  // scl_buf: transition = 2.0 ps + 4400 x CL + 0.1 x tin
  EXPECT_DOUBLE_EQ(*buf.pins[0].max_transition_s, 80e-12);  // the top of its arc's transition index
  const auto& z = buf.pins[1];
  EXPECT_DOUBLE_EQ(*z.max_transition_s, 80e-12);
  // The output transition reaches 80 ps at the largest input transition (80 ps) when
  // 2.2 + 4400 CL + 8 = 80 ps (fall_transition, the slower): CL = 15.9 fF, inside the 20 fF index.
  EXPECT_NEAR(*z.max_capacitance_f, (80e-12 - 2.2e-12 - 8e-12) / 4400, 1e-20);
  // Without the lowering (spec/timing.yaml: lower_capacitance_to_max_transition false): the load index's top.
  auto plain = test::sample_library();
  liberty::set_limits(plain, false);
  EXPECT_DOUBLE_EQ(*plain.cells.front().pins[1].max_capacitance_f, 20e-15);
  EXPECT_DOUBLE_EQ(*lib.default_max_transition_s, 80e-12);
}
