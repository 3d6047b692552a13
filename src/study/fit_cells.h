#pragma once
// `ebcml fit CELL...`: use case 1 — fit the book's delay model (eq. 7.2) per cell from ngspice
// sweeps, test it on unseen points, derive tau_min / Iss_opt_PDP / Iss for a target and check them;
// one report per cell (reports/fit/CELL.md) and a summary for several.
#include <string>
#include <vector>

#include "defaults.h"
#include "study/context.h"

namespace ebcml::study {

struct FitOptions {
  std::vector<std::string> cells;
  std::string corner = defaults::kCorner;
  std::string report_dir;  // "" -> reports/fit of the project
  std::string csv_dir;     // "" -> no CSV
  std::string arc;         // input pin or IN->OUT of the SCL cells (fit::delay_arc); "" -> each cell's default
};

// npn13G2 CML latches get the book's bipolar models (fit/cml_latch_fit.h), the SCL cells eq. (7.2).
// Throws Error when a cell has no delay form within fit::kBoundPct on unseen region-M points (for a
// CML latch: when its accurate model misses the bound on unseen points).
void fit_cells(Context& ctx, const FitOptions& o);

}  // namespace ebcml::study
