#pragma once
// The bounded RESULT fields of `ebcml check` (report/gaps.h) built in one place from the check's
// figures, so that a test can push each one just past its bound. `ebcml design` and `ebcml divider`
// judge their own figures with the same fields (design_fields, divider_fields), so that a figure has
// one bound wherever it is judged. An error in % is kept signed (the worst by magnitude) and judged on
// both sides: -12 % is as far out as +12 %, and the sign says whether OpenSTA is early or late.
#include <vector>

#include "design/design_run.h"
#include "divider/divider_run.h"
#include "report/gaps.h"

namespace ebcml::study {

// Of `worst` and `x`, the one of larger magnitude, with its sign (`worst` on a tie).
double worst_by_magnitude(double worst, double x);

struct DesignFigures {
  int function_fails = 0;                                        // runs whose function differs from the RTL
  double path_err_pct = 0, fmax_err_pct = 0, power_err_pct = 0;  // signed, worst by magnitude
  double dynamic_power_err_pct = 0;                              // likewise (issue 21)
  int limit_violations = 0;                                      // summed over the runs
};
// Over the runs that finished; a failed run (error set) has no figures and is an error of its own.
// A path or fmax not measured adds nothing.
DesignFigures design_figures(const std::vector<design::DesignRun>& runs);
std::vector<report::BoundedField> design_fields(const DesignFigures& f);

struct DividerFigures {
  double path_err_pct = 0, fmax_err_pct = 0, power_err_pct = 0;  // signed, worst by magnitude
};
DividerFigures divider_figures(const std::vector<divider::DividerRun>& runs);
std::vector<report::BoundedField> divider_fields(const DividerFigures& f);

struct CheckFigures {
  int faults_missed = 0;
  bool baseline_passes = false;
  double kitref_median_pct = 0;
  int kitref_failed_cells = 0;
  double playback_worst_pct = 0;
  int sta_warnings = 0, content_errors = 0;
  int xcheck_mismatches = 0;  // Liberty entries off the independent check (ebcml xcheck), all libraries
  DividerFigures divider;
  DesignFigures design;
  double elapsed_s = 0;
};
// Every bounded field of the check's RESULT line, in its order, elapsed_s last.
std::vector<report::BoundedField> check_fields(const CheckFigures& f);

}  // namespace ebcml::study
