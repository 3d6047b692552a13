#pragma once
// The kit reference (issues 7, 14): kit standard cells characterised by our engine on the kit's
// own grids, every table compared with the kit's Liberty (chr::kit_study).
#include <string>
#include <vector>

#include "char/kit_study.h"
#include "defaults.h"
#include "study/context.h"

namespace ebcml::study {

struct KitrefOptions {
  std::vector<std::string> cells;
  bool all = false;
  std::vector<std::string> corners = {defaults::kCorner};
  std::string netlist = "plain";  // plain, extracted, both
  bool no_constraints = false;
  double resolution_ps = defaults::kResolution_ps;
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
  int corners = 0;
  bool extracted = false;
  chr::KitStudyResult result;
  // "corner netlist cell" of every kit cell run that failed: such a cell has no table in the medians.
  std::vector<std::string> failed_runs;
  // RESULT kitref_cells= timing_types= tables= corners= plain_median_pct= extracted_median_pct= worst_pct=
  //        transients_per_constraint_point=
  std::string result_line() const;
};

KitrefSummary kitref_study(Context& ctx, const KitrefOptions& o);

// The distinct "corner netlist cell" of a study's failures (a cell may fail in several places).
std::vector<std::string> failed_kit_runs(const chr::KitStudyResult& r);

}  // namespace ebcml::study
