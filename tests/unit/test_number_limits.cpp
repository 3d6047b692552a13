// Numbers read from files are finite and within their unit's magnitude (defaults::Magnitude,
// util/number_check.h): corners.yaml, cells/cells.yaml and a Liberty table refuse inf, nan and 1e300
// with one line naming the file, the entry and the value, and take a value at the limit.
#include <gtest/gtest.h>

#include <functional>

#include "cells/catalog.h"
#include "kit/corner.h"
#include "liberty/reader.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;
using test::error_of;

namespace {

// A corners file whose one corner has this vdd.
std::string corners_with_vdd(const std::string& dir, const std::string& vdd) {
  const std::string path = dir + "/corners.yaml";
  write_file_atomic(path, "corners:\n  tt_x: {mos: mos_tt, hbt: hbt_typ, res: res_typ, temp_c: 25, vdd: " + vdd +
                              ", vcc: 2.5}\n");
  return path;
}

// A cell catalog whose one family has this iss_a (and no cell).
std::string catalog_with_iss(const std::string& dir, const std::string& iss) {
  const std::string path = dir + "/cells.yaml";
  write_file_atomic(path, "families:\n  scl: {supply: VDD, vswing_v: 0.6, av: 2.0, nm_v: 0.13, level_shift_v: 0.3, iss_a: " +
                              iss + ", reason: test}\ncells: {}\n");
  return path;
}

}  // namespace

TEST(NumberLimits, CornersFileRefusesNonFiniteAndAbsurdSupplies) {
  const std::string dir = test::fresh_dir("limits-corners");
  const std::string where = dir + "/corners.yaml: corner tt_x: vdd: ";
  for (auto [text, cause] : {std::pair{".inf", ".inf is not a finite number"}, {"-.inf", "-.inf is not a finite number"},
                             {".nan", ".nan is not a finite number"}, {"inf", "inf is not a finite number"},
                             {"nan", "nan is not a finite number"},
                             {"1e300", "1e300 is out of range: |x| at most 10 V"}}) {
    const std::string path = corners_with_vdd(dir, text);
    EXPECT_EQ(error_of([&] { kit::load_corners(path); }), "E0413 " + where + cause) << text;
  }
  const std::string path = corners_with_vdd(dir, "10");  // at the limit: taken
  EXPECT_EQ(error_of([&] { EXPECT_DOUBLE_EQ(kit::load_corners(path).at(0).vdd_v, 10.0); }), "");
}

TEST(NumberLimits, CellCatalogRefusesNonFiniteAndAbsurdCurrents) {
  const std::string dir = test::fresh_dir("limits-catalog");
  const std::string where = dir + "/cells.yaml: family scl: iss_a: ";
  for (auto [text, cause] : {std::pair{".inf", ".inf is not a finite number"}, {".nan", ".nan is not a finite number"},
                             {"1e300", "1e300 is out of range: |x| at most 1 A"}}) {
    const std::string path = catalog_with_iss(dir, text);
    EXPECT_EQ(error_of([&] { cells::load_catalog(path); }), "E0413 " + where + cause) << text;
  }
  const std::string path = catalog_with_iss(dir, "1.0");  // at the limit: taken
  EXPECT_EQ(error_of([&] { EXPECT_DOUBLE_EQ(cells::load_catalog(path).families.at("scl").iss_a, 1.0); }), "");
}

TEST(NumberLimits, LibertyNumberListRefusesNonFiniteAndAbsurdValues) {
  EXPECT_EQ(error_of([] { liberty::number_list("0.01, inf", "x.lib:12"); }), "E0413 x.lib:12: inf is not a finite number");
  EXPECT_EQ(error_of([] { liberty::number_list("nan, 0.1", "x.lib:12"); }), "E0413 x.lib:12: nan is not a finite number");
  EXPECT_EQ(error_of([] { liberty::number_list("0.01, 1e300", "x.lib:12"); }),
            "E0413 x.lib:12: 1e300 is out of range: |x| at most 1e+06 (library units)");
  EXPECT_EQ(liberty::number_list("0.01, 1e6", "x.lib:12"), (std::vector<double>{0.01, 1e6}));
}
