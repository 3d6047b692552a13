#pragma once
// The kit reference (issue 7): kit standard cells characterised from the kit's own SPICE netlists by
// our engine on the index grids of the kit's Liberty of the same corner, every table compared with
// the shipped values (a reference only, never a source of our numbers). Prints a table per cell.
#include <string>
#include <vector>

#include "defaults.h"
#include "study/context.h"

namespace ebcml::study {

struct KitrefOptions {
  std::vector<std::string> cells;
  std::string corner = defaults::kCorner;
  bool no_constraints = false;
  double resolution_ps = defaults::kResolution_ps;
  double step_ohm = -1, max_step_ps = -1, constraint_step = -1;
  std::string dump;
  bool profile = false;
};

struct KitrefSummary {
  int cells = 0, tables = 0;
  double worst_median_pct = 0;  // the largest per-table median |ours - kit| / kit
  double worst_pct = 0;
  // RESULT kitref_cells=<n> tables=<t> kitref_median_pct=<worst per-table median> kitref_worst_pct=<x>
  std::string result_line() const;
};

KitrefSummary kitref_study(Context& ctx, const KitrefOptions& o);

}  // namespace ebcml::study
