#pragma once
// The kit reference (issues 7, 14) from the command line: kit standard cells characterised by our
// engine on the kit's own grids, every table compared with the kit's Liberty (chr::kit_study).
#include <string>
#include <vector>

#include "char/kit_study.h"
#include "cli/context.h"

namespace ebcml::cli {

struct KitrefOptions {
  std::vector<std::string> cells;
  bool all = false;
  std::vector<std::string> corners = {"tt_1p20V_25C"};
  std::string netlist = "plain";  // plain, extracted, both
  bool no_constraints = false;
  double resolution_ps = 0.5;
  double step_ohm = -1, max_step_ps = -1, constraint_step = -1;
  std::string dump, report, liberty_dir;
  bool verbose = false;
  int max_grid = 0;
  bool cap_states = false;
  std::vector<std::string> subset_cells;
};

struct KitrefSummary {
  int cells = 0, tables = 0;
  double worst_median_pct = 0;  // the largest per-table median |ours - kit| / kit (2 ps rule on constraints)
  double worst_pct = 0;
  chr::KitStudyResult result;
};

KitrefSummary kitref_study(Context& ctx, const KitrefOptions& o);

}  // namespace ebcml::cli
