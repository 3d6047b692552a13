#include "study/fault_check.h"

#include <cstdio>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "defaults.h"
#include "spice/runner.h"
#include "util/error.h"

namespace ebcml::study {

faults::FaultReport run_fault_check(Context& ctx, const std::string& corner_name) {
  auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto& corner = ctx.corner(corner_name);
  auto lo = chr::library_run_options(corner, chr::LibraryGrids::ci(), ctx.jobs);
  // The faults compare tables with tables (each planted copy against the unplanted one, both made the
  // same way): the library's statements about itself (re-measurement, error bound, pulse width, leakage
  // per state) are not what they probe.
  lo.char_opt.remeasure = false;
  lo.char_opt.error_points = 0;
  lo.char_opt.pulse_width = false;
  lo.char_opt.leakage_states = false;
  return faults::run_faults(*ctx.engine, corner, cat, lo, spice::work_root_default() + "/faults/" + corner.name);
}

std::string fault_result_fields(const faults::FaultReport& r) {
  return fmt::format("faults_caught={}/{} baseline={} rep_delay_pct={:.3g} rep_constraint_ps={:.3g}", r.caught(),
                     r.faults.size(), r.baseline_passes() ? "pass" : "FAIL", 100 * r.rep_delay_rel,
                     r.rep_constraint_s * 1e12);
}

void fault_study(Context& ctx, const std::string& corner_name) {
  auto r = run_fault_check(ctx, corner_name);
  fmt::print("{}\nwall {:.0f} s\nRESULT {}\n", faults::fault_table(r), r.wall_s, fault_result_fields(r));
  std::fflush(stdout);
  judge_faults(r, corner_name);
}

void judge_faults(const faults::FaultReport& r, const std::string& corner_name) {
  const bool missed = r.missed() > defaults::kMaxFaultsMissed;  // gate: faults.missed
  if (missed || !r.baseline_passes())
    throw Error(3605, fmt::format("faults at {}: {} of {} caught, baseline {}", corner_name, r.caught(), r.faults.size(),
                                  r.baseline_passes() ? "passes" : "fails"));
}

}  // namespace ebcml::study
