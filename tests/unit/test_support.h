#pragma once
// Shared by the unit tests: the kit, the tt corner and paths of tests/cases.
#include <functional>
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "deck/render.h"
#include "kit/corner.h"
#include "kit/corner_vars.h"
#include "kit/kit.h"

namespace ebcml::test {

inline std::string case_path(const std::string& name) { return deck::project_dir() + "/tests/cases/" + name; }

// A corner of corners.yaml by name.
inline const kit::Corner& corner(const std::string& name) {
  static auto corners = kit::load_corners(deck::project_dir() + "/corners.yaml");
  return kit::find_corner(corners, name, "corners.yaml");
}

inline const kit::Corner& tt_corner() { return corner("tt_1p20V_25C"); }

// The cell catalog (cells/cells.yaml).
inline const cells::Catalog& catalog() {
  static auto c = cells::load_catalog(cells::default_catalog_path());
  return c;
}

inline std::string render_case(const std::string& name) {
  return deck::render_file(case_path(name), kit::corner_vars(tt_corner()));
}

// The message of the ebcml::Error that f throws, "" when it throws none.
std::string error_of(const std::function<void()>& f);

// A fresh folder under the build tree's temp area.
std::string fresh_dir(const std::string& tag);

// The running ngspice processes this test process started (their parent is this process; the
// runner's `stdbuf ... ngspice` keeps its pid through exec).
std::vector<int> ngspice_children();

// The `stop after` counts ngspice arms for each transient argument list (the contents of ebc_tran:
// "tstep" "tstop" [0 "tmax"]), as its `status` lists them after decks/tran_bound.control ran: one
// ngspice session, nothing simulated. A count it could not parse would list nothing.
std::vector<long> armed_tran_counts(const std::vector<std::string>& ebc_tran_args);

// A line of /proc/<pid>/status ("Threads" -> "2"); "" when the process or the line is gone.
std::string proc_status(int pid, const std::string& key);

}  // namespace ebcml::test
