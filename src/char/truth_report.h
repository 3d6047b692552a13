#pragma once
// The report sections of what a corner's library states about itself (issue 11): the measured error
// bound of every arc (worst |interpolation - ngspice| at off-grid points, the repeatability), the
// points re-measured at half the step, the minimum pulse widths, the static power per state and the
// internal energy. Part of reports/liberty.md (char/liberty_report.h).
#include <optional>
#include <string>

#include "char/liberty_run.h"

namespace ebcml::chr {

// Median and worst over the delay arcs (combinational, clock-to-output) of each arc's worst relative
// interpolation error, and the number of arcs; nullopt when no arc carries a bound.
struct ErrorSummary {
  double median_pct = 0, worst_pct = 0;
  int arcs = 0;
  double constraint_worst_ps = 0;  // worst over the setup/hold/pulse-width groups (ps: their values may be 0)
  std::string worst_arc;
};
std::optional<ErrorSummary> error_summary(const CornerRun& r);

std::string truth_section(const CornerRun& r);

}  // namespace ebcml::chr
