#pragma once
// `ebcml liberty`: one Liberty library per corner of our cell set (DIR/ebcml_<corner>.lib), its
// clock-to-Q model sidecar (DIR/ebcml_<corner>.c2q, read by `ebcml libcheck`) and reports/liberty.md.
// Last line per corner:
// RESULT corner=<c> cells=<n> arcs=<m> left_out=<k> c2q_model_worst_pct=<x|na> dq_model_worst_pct=<y|na>
// wall_s=<s>
#include <string>
#include <vector>

#include "char/liberty_run.h"
#include "defaults.h"
#include "study/context.h"

namespace ebcml::study {

struct LibertyOptions {
  std::vector<std::string> corners{defaults::kCorner};
  std::string out_dir;
  std::vector<std::string> cells;  // empty: every cell of the catalog
  std::string catalog;             // "" -> cells/cells.yaml of the project
  std::string report;              // "" -> reports/liberty.md of the project
  bool no_report = false;
  bool keep_going = false;
  bool no_constraints = false;
  bool no_c2q_model = false;
  bool no_step_check = false;
  chr::LibraryGrids grids;
};

void liberty_libraries(Context& ctx, const LibertyOptions& o);

}  // namespace ebcml::study
