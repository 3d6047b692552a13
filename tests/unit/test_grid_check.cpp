// Index grids: finite and within their unit's magnitude, positive (a load may be 0), strictly
// increasing, at most defaults::kMaxIndexValues; the error names the option or field and the value.
#include <gtest/gtest.h>

#include <functional>
#include <limits>

#include "char/grid_check.h"
#include "util/error.h"
#include "defaults.h"

using namespace ebcml;

namespace {
std::string message_of(const std::function<void()>& f) {
  try {
    f();
  } catch (const Error& e) {
    // Numbered like every message (E<nnnn>, util/error.h); the text after the number is what is checked.
    const std::string m = e.what();
    EXPECT_TRUE(m.size() > 6 && m[0] == 'E' && m[5] == ' ') << m;
    return m.substr(6);
  }
  return "";
}
}  // namespace

TEST(GridCheck, RefusesNegativeDuplicateDescendingAndOversizedIndexes) {
  EXPECT_EQ(message_of([] { chr::check_index({0, 10, 30}, "--loads-ff", true, defaults::kCap_fF); }), "");
  EXPECT_EQ(message_of([] { chr::check_index({0, 10}, "--transitions-ps", false, defaults::kTime_ps); }), "--transitions-ps 0: must be positive");
  EXPECT_EQ(message_of([] { chr::check_index({-1, 2}, "--loads-ff", true, defaults::kCap_fF); }), "--loads-ff -1: must be 0 or more");
  EXPECT_EQ(message_of([] { chr::check_index({5, 5}, "--transitions-ps", false, defaults::kTime_ps); }),
            "--transitions-ps 5 5: not strictly increasing (5 after 5)");
  EXPECT_EQ(message_of([] { chr::check_index({}, "--loads-ff", true, defaults::kCap_fF); }), "--loads-ff: empty grid");
  std::vector<double> big;
  for (int i = 1; i <= defaults::kMaxIndexValues; ++i) big.push_back(i);
  EXPECT_EQ(message_of([&] { chr::check_index(big, "--loads-ff", true, defaults::kCap_fF); }), "");
  big.push_back(1000);
  EXPECT_NE(message_of([&] { chr::check_index(big, "--loads-ff", true, defaults::kCap_fF); }).find("17 values, more than the 16"),
            std::string::npos);
}

TEST(GridCheck, RefusesNonFiniteAndAbsurdValues) {
  const double inf = std::numeric_limits<double>::infinity(), nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_EQ(message_of([&] { chr::check_index({0, inf}, "--loads-ff", true, defaults::kCap_fF); }),
            "--loads-ff: inf is not a finite number");
  EXPECT_EQ(message_of([&] { chr::check_index({nan}, "--loads-ff", true, defaults::kCap_fF); }),
            "--loads-ff: nan is not a finite number");
  EXPECT_EQ(message_of([] { chr::check_index({5, 1e300}, "--transitions-ps", false, defaults::kTime_ps); }),
            "--transitions-ps: 1e+300 is out of range: |x| at most 1e+06 ps");
  EXPECT_EQ(message_of([] { chr::check_index({5, 1e6}, "--transitions-ps", false, defaults::kTime_ps); }), "");
  // The same grid in seconds (a family's or the kit's): the limit goes with the unit.
  chr::CharOptions o;
  o.transitions_s = {10e-12, 2e-6};
  o.loads_f = {0, 10e-15};
  EXPECT_EQ(message_of([&] { chr::check_char_grids(o, "cell x", false); }),
            "cell x: transitions_s: 2e-06 is out of range: |x| at most 1e-06 s");
}

TEST(GridCheck, ConstraintGridCountsOnlyForSequentialCells) {
  chr::CharOptions o;
  o.transitions_s = {10e-12, 50e-12};
  o.loads_f = {0, 10e-15};
  EXPECT_EQ(message_of([&] { chr::check_char_grids(o, "cell x", false); }), "");
  EXPECT_EQ(message_of([&] { chr::check_char_grids(o, "cell x", true); }), "cell x: constraint_data_s: empty grid");
  o.constraint_data_s = o.constraint_clock_s = {60e-12, 10e-12};
  EXPECT_NE(message_of([&] { chr::check_char_grids(o, "cell x", true); }).find("constraint_data_s 6e-11 1e-11: not strictly"),
            std::string::npos);
}
