#pragma once
// The short committed report of a delay fit (reports/fit/CELL.md) and, when gnuplot is installed,
// PNG plots beside it (model vs ngspice, error histogram; not committed).
#include <string>
#include <vector>

#include "fit/fit_run.h"

namespace ebcml::fit {

std::string fit_report_markdown(const FitResult& r);
// Writes <dir>/<cell>.md and, with gnuplot, <dir>/png/<cell>_*.png. Returns the markdown path.
std::string write_fit_report(const FitResult& r, const std::string& dir);

// reports/fit/summary.md: one row per cell (calculator form, errors per region, derived check) and
// the wall time of the run (with how many jobs, how many ngspice sessions, how many from the cache).
std::string write_fit_summary(const std::vector<FitResult>& rs, const std::string& dir, double wall_s, int jobs,
                              int runs, const std::string& corner);

// Every point: Iss, Vswing, CL, region, W_n, tau, whether it trained the fit, each form's error.
void write_fit_csv(const FitResult& r, const std::string& path);

}  // namespace ebcml::fit
