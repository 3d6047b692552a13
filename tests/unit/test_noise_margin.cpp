// Closed-form noise margins (book ch. 2) against the book's own Table 2.3 and against the transfer
// curves they come from, solved numerically here.
#include <gtest/gtest.h>

#include <cmath>
#include <functional>

#include "deck/render.h"
#include "nm/nm_table.h"
#include "nm/noise_margin.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;

namespace {

const std::string kTable = deck::project_dir() + "/tests/fixtures/alioto_palumbo_table_2_3.csv";

// v where f'(v) = -1 on (lo, hi), f' by central differences, bisection on f' + 1 (f' + 1 changes
// sign once on the interval).
double slope_minus_one(const std::function<double(double)>& f, double lo, double hi) {
  const double h = 1e-7;
  auto d = [&](double v) { return (f(v + h) - f(v - h)) / (2 * h) + 1.0; };
  double dlo = d(lo);
  for (int i = 0; i < 200; ++i) {
    double mid = (lo + hi) / 2;
    if ((d(mid) > 0) == (dlo > 0)) {
      lo = mid;
    } else {
      hi = mid;
    }
  }
  return (lo + hi) / 2;
}

}  // namespace

TEST(NoiseMarginTable, Eq224ReproducesEveryRowOfTable23WithinOneMillivolt) {
  auto rows = nm::load_nm_table(kTable);
  ASSERT_EQ(rows.size(), 7u);
  auto c = nm::check_nm_table(rows, nm::kBookRoomVt_v);
  for (size_t i = 0; i < rows.size(); ++i)
    EXPECT_LE(std::fabs(c.err_mv[i]), 1.0) << "V_SWING " << rows[i].vswing_mv << " mV: book " << rows[i].nm_book_mv
                                           << ", eq. 2.24 " << c.nm_formula_mv[i];
  EXPECT_LE(c.worst_abs_mv(), 1.0);
}

TEST(NoiseMarginTable, TheBooksVtIs25mVNot300Kelvin) {
  auto rows = nm::load_nm_table(kTable);
  // kT/q at 300 K (25.85 mV) misses the wider rows by more than the table's 1 mV resolution...
  EXPECT_GT(nm::check_nm_table(rows, nm::thermal_voltage_v(26.85)).worst_abs_mv(), 1.0);
  // ...while every row rounds to the book's value only in a narrow band that holds 25 mV.
  auto r = nm::vt_range_reproducing(rows, 0.5);
  ASSERT_FALSE(r.empty());
  EXPECT_LE(r.lo_v, nm::kBookRoomVt_v);
  EXPECT_GE(r.hi_v, nm::kBookRoomVt_v);
  EXPECT_LT(r.hi_v - r.lo_v, 0.5e-3);
}

TEST(NoiseMarginTable, MalformedFileIsAnErrorNamingFileAndLine) {
  auto dir = test::fresh_dir("nmtable");
  auto bad = dir + "/t.csv";
  write_file_atomic(bad, "# c\nrc_iss_mv,vswing_mv,nm_mv,book_line\n200,200,x,1131\n");
  try {
    nm::load_nm_table(bad);
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find(bad + ":3:"), std::string::npos) << e.what();
  }
  write_file_atomic(bad, "rc_iss_mv,vswing_mv,nm_mv,book_line\n");
  EXPECT_THROW(nm::load_nm_table(bad), Error);
}

TEST(NoiseMarginBipolar, ThermalVoltageIsKTOverQ) {
  EXPECT_NEAR(nm::thermal_voltage_v(25.0), 0.025693, 1e-6);
  EXPECT_NEAR(nm::thermal_voltage_v(-40.0) / nm::thermal_voltage_v(125.0), 233.15 / 398.15, 1e-12);
}

TEST(NoiseMarginBipolar, Eq213IsTheSlopeMinusOnePointOfEq25ForLargeGain) {
  // v_o = -(Vs/2)·tanh(v_i/2V_T) (eq. 2.5 with R_C·I_SS = Vs/2).
  for (double vs : {0.2, 0.4, 0.8}) {
    const double vt = 0.025;
    auto f = [&](double v) { return -vs / 2 * std::tanh(v / (2 * vt)); };
    double vih = slope_minus_one(f, 0.0, 0.5);
    EXPECT_NEAR(nm::nm_bipolar_ideal_curve_v(vs, vt), f(-vih) - vih, 1e-9) << vs;
    // eq. (2.13) drops a term that is O(V_T/V_SWING): the approximate point is close, more so for
    // wide swings.
    EXPECT_NEAR(nm::vih_bipolar_v(vs, vt), vih, 0.02 * vs) << vs;
  }
  EXPECT_THROW(nm::nm_bipolar_v(0.07, 0.025), Error);  // below 3·V_T the log is not positive
  EXPECT_THROW(nm::nm_bipolar_ideal_curve_v(0.09, 0.025), Error);  // gain below 1: no slope -1
}

TEST(NoiseMarginMos, Eq246IsTheSlopeMinusOnePointOfEq240) {
  // Square-law pair (eq. 2.30) into R_D (eq. 2.40): v_o = -R_D·v_i·sqrt(k·I - (k·v_i/2)^2).
  const double iss = 100e-6, rd = 3000.0;
  for (double k : {2e-3, 8e-3, 30e-3}) {  // mu·Cox·W/L, A/V^2: A_V = 1.34, 2.68, 5.20
    auto f = [&](double v) { return -rd * v * std::sqrt(k * iss - (k * v / 2) * (k * v / 2)); };
    const double av = rd * std::sqrt(k * iss);  // g_m·R_D at I_SS/2 (eq. 2.44)
    const double vmax = std::sqrt(2 * iss / k);
    double vih = slope_minus_one(f, 0.0, vmax * 0.999);
    EXPECT_NEAR(nm::vih_mos_v(2 * rd * iss, av), vih, 1e-7) << "A_V " << av;
    // eq. (2.47) (approximate V_IH, V_OHmin ≈ V_OH) against the curve's own NM: always above it,
    // by 101 %, 6.8 % and 1.3 % at A_V = 1.34, 2.68, 5.20 (solved for these curves), so the book's
    // A_V ≫ 1 assumption costs a few % at the gains of SCL on this kit (A_V ≈ 3).
    double nm_curve = f(-vih) - vih;
    double nm47 = nm::nm_mos_v(2 * rd * iss, av);
    EXPECT_GT(nm47, nm_curve) << av;
    EXPECT_LT((nm47 - nm_curve) / nm_curve, av > 5 ? 0.02 : av > 2.5 ? 0.08 : 1.1) << av;
  }
  EXPECT_THROW(nm::vih_mos_v(0.6, 0.9), Error);
}
