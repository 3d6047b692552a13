#pragma once
// Shared by the unit tests: the kit, the tt corner and paths of tests/cases.
#include <string>

#include "deck/render.h"
#include "kit/corner.h"
#include "kit/corner_vars.h"
#include "kit/kit.h"

namespace ebcml::test {

inline std::string case_path(const std::string& name) { return deck::project_dir() + "/tests/cases/" + name; }

inline const kit::Corner& tt_corner() {
  static auto corners = kit::load_corners(deck::project_dir() + "/corners.yaml");
  return kit::find_corner(corners, "tt_1p20V_25C", "corners.yaml");
}

inline std::string render_case(const std::string& name) {
  return deck::render_file(case_path(name), kit::corner_vars(tt_corner()));
}

// A fresh folder under the build tree's temp area.
std::string fresh_dir(const std::string& tag);

}  // namespace ebcml::test
