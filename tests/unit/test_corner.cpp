#include <gtest/gtest.h>

#include "kit/corner.h"
#include "test_support.h"
#include "util/error.h"

using namespace ebcml;

TEST(Corner, ProjectTableHasTheKitCorners) {
  auto corners = kit::load_corners(deck::project_dir() + "/corners.yaml");
  const auto& ss = kit::find_corner(corners, "ss_1p08V_125C", "corners.yaml");
  EXPECT_EQ(ss.mos, "mos_ss");
  EXPECT_DOUBLE_EQ(ss.temp_c, 125.0);
  EXPECT_DOUBLE_EQ(ss.vdd_v, 1.08);
  const auto& ff = kit::find_corner(corners, "ff_1p32V_m40C", "corners.yaml");
  EXPECT_EQ(ff.mos, "mos_ff");
  EXPECT_DOUBLE_EQ(ff.temp_c, -40.0);
  for (auto& c : corners) {
    EXPECT_GE(c.temp_c, kit::kTempMinC) << c.name;
    EXPECT_LE(c.temp_c, kit::kTempMaxC) << c.name;
  }
}

TEST(Corner, ModelLinesNameTheKitSections) {
  auto lines = kit::model_lines(test::tt_corner());
  EXPECT_NE(lines.find(".lib cornerMOSlv.lib mos_tt"), std::string::npos);
  EXPECT_NE(lines.find(".lib cornerHBT.lib hbt_typ"), std::string::npos);
  EXPECT_NE(lines.find(".lib cornerRES.lib res_typ"), std::string::npos);
  EXPECT_NE(lines.find(".temp 25"), std::string::npos);
}

TEST(Corner, UnknownCornerIsAnErrorListingTheKnown) {
  auto corners = kit::load_corners(deck::project_dir() + "/corners.yaml");
  try {
    kit::find_corner(corners, "tt_9p99V_25C", "corners.yaml");
    FAIL();
  } catch (const Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find("unknown corner 'tt_9p99V_25C'"), std::string::npos) << m;
    EXPECT_NE(m.find("tt_1p20V_25C"), std::string::npos) << m;
  }
}

TEST(Corner, TemperatureOutsideKitRangeIsRefused) {
  try {
    kit::load_corners(test::case_path("corners_bad_temp.yaml"));
    FAIL();
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("temperature 150 C outside -40..125 C"), std::string::npos) << e.what();
  }
}

TEST(Corner, UnknownKitSectionIsRefused) {
  EXPECT_THROW(kit::load_corners(test::case_path("corners_bad_section.yaml")), Error);
  EXPECT_THROW(kit::load_corners(test::case_path("no_such_corners.yaml")), Error);
}

TEST(Kit, MissingKitIsAnErrorNamingThePath) {
  try {
    kit::find_kit("/nonexistent/pdk");
    FAIL();
  } catch (const Error& e) {
    EXPECT_STREQ(e.what(), "E0610 /nonexistent/pdk/ihp-sg13g2: kit not found (no such directory)");
  }
}
