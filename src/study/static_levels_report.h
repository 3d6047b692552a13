#pragma once
// reports/static-levels.md (use case 4, issue 3): the measurements of static_levels.h written as
// markdown sections, with the noise margins of nm_study.h and the book's Table 2.3.
#include <string>
#include <vector>

#include "deck/render.h"
#include "defaults.h"
#include "study/context.h"

namespace ebcml::study {

struct StaticLevelsOptions {
  std::string table = deck::project_dir() + "/tests/fixtures/alioto_palumbo_table_2_3.csv";
  std::string report = deck::project_dir() + "/reports/static-levels.md";
  std::vector<std::string> nm_corners = defaults::kNmCorners;
};

// Measures, writes the report and prints its RESULT line.
void static_levels_report(const GlobalOptions& g, const StaticLevelsOptions& o);

}  // namespace ebcml::study
