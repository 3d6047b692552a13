#include "study/check_fields.h"

#include <cmath>

#include "defaults.h"

namespace ebcml::study {

using report::Side;

double worst_by_magnitude(double worst, double x) { return std::fabs(x) > std::fabs(worst) ? x : worst; }

DesignFigures design_figures(const std::vector<design::DesignRun>& runs) {
  DesignFigures f;
  for (auto& r : runs) {
    if (!r.error.empty()) continue;
    if (!r.function.pass) ++f.function_fails;
    if (r.path_measured) f.path_err_pct = worst_by_magnitude(f.path_err_pct, r.path_err_pct);
    if (r.fmax) f.fmax_err_pct = worst_by_magnitude(f.fmax_err_pct, r.fmax_err_pct);
    f.power_err_pct = worst_by_magnitude(f.power_err_pct, r.power_err_pct);
    if (r.power_measured) f.dynamic_power_err_pct = worst_by_magnitude(f.dynamic_power_err_pct, r.dynamic_power_err_pct);
    f.limit_violations += r.sta.limit_violations;
  }
  return f;
}

std::vector<report::BoundedField> design_fields(const DesignFigures& f) {
  return {
      {"design_function_fails", static_cast<double>(f.function_fails), defaults::kMaxDesignFunctionFails},  // gate: check.design_function_fails
      {"design_path_err_pct", f.path_err_pct, defaults::kDesignBoundPct, Side::both},  // gate: check.design_path_err_pct
      {"design_fmax_err_pct", f.fmax_err_pct, defaults::kDesignBoundPct, Side::both},  // gate: check.design_fmax_err_pct
      {"design_power_err_pct", f.power_err_pct, defaults::kPowerBoundPct, Side::both},  // gate: check.design_power_err_pct
      // the dynamic part alone (issue 21 item 5): the total is nearly all static (div4 at tt: 1201.6 uW of
      // static against a total of 1188.5 uW), so the total hardly moves with internal_power; this does
      {"design_dynamic_power_err_pct", f.dynamic_power_err_pct, defaults::kPowerBoundPct, Side::both},  // gate: check.design_dynamic_power_err_pct
      // every slew and load OpenSTA sees in the designs inside the Liberty's index (issue 11 item 3)
      {"design_limit_violations", static_cast<double>(f.limit_violations), defaults::kMaxDesignLimitViolations},  // gate: check.design_limit_violations
  };
}

DividerFigures divider_figures(const std::vector<divider::DividerRun>& runs) {
  DividerFigures f;
  for (auto& r : runs) {
    if (!r.error.empty()) continue;
    f.path_err_pct = worst_by_magnitude(f.path_err_pct, r.path_err_pct);
    f.fmax_err_pct = worst_by_magnitude(f.fmax_err_pct, r.fmax_err_pct);
    f.power_err_pct = worst_by_magnitude(f.power_err_pct, r.power_err_pct);
  }
  return f;
}

std::vector<report::BoundedField> divider_fields(const DividerFigures& f) {
  return {
      {"divider_path_err_pct", f.path_err_pct, defaults::kDividerBoundPct, Side::both},  // gate: check.divider_path_err_pct
      {"divider_fmax_err_pct", f.fmax_err_pct, defaults::kDividerBoundPct, Side::both},  // gate: check.divider_fmax_err_pct
      {"divider_power_err_pct", f.power_err_pct, defaults::kPowerBoundPct, Side::both},  // gate: check.divider_power_err_pct
  };
}

std::vector<report::BoundedField> check_fields(const CheckFigures& f) {
  std::vector<report::BoundedField> out = {
      {"faults_missed", static_cast<double>(f.faults_missed), defaults::kMaxFaultsMissed},  // gate: check.faults_missed
      {"faults_baseline_pass", f.baseline_passes ? 1.0 : 0.0, defaults::kFaultsBaselinePass, Side::lower},  // gate: check.faults_baseline_pass
      {"kitref_median_pct", f.kitref_median_pct, defaults::kKitrefMedianBoundPct},  // gate: check.kitref_median_pct
      {"kitref_failed_cells", static_cast<double>(f.kitref_failed_cells), defaults::kMaxKitrefFailedCells},  // gate: check.kitref_failed_cells
      {"playback_worst_pct", f.playback_worst_pct, defaults::kPlaybackBoundPct},  // gate: check.playback_worst_pct
      {"sta_warnings", static_cast<double>(f.sta_warnings), defaults::kMaxStaWarnings},  // gate: check.sta_warnings
      {"content_errors", static_cast<double>(f.content_errors), defaults::kMaxContentErrors},  // gate: check.content_errors
      // every Liberty entry type against independent testbenches (issue 21)
      {"xcheck_mismatches", static_cast<double>(f.xcheck_mismatches), defaults::kMaxXcheckMismatches},  // gate: check.xcheck_mismatches
  };
  for (auto& d : divider_fields(f.divider)) out.push_back(d);
  for (auto& d : design_fields(f.design)) out.push_back(d);
  // the check is one part of CI, which MISSION.md has end within 60 minutes
  out.push_back({"elapsed_s", f.elapsed_s, defaults::kCheckBudget_s});  // gate: check.elapsed_s
  return out;
}

}  // namespace ebcml::study
