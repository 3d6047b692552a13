// ebcml faults [--corner C]: plant each fault, characterise again only what it touches, and show it
// caught by a value outside tolerance on its named arc (src/faults/fault_run.h). Last line:
// RESULT faults_caught=<k>/<n> baseline=<pass|FAIL> rep_delay_pct=<x> rep_constraint_ps=<y>
#include <cstdio>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "cli/commands.h"
#include "cli/fault_check.h"
#include "spice/runner.h"
#include "util/error.h"

namespace ebcml::cli {

faults::FaultReport run_fault_check(Context& ctx, const std::string& corner_name) {
  auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto& corner = ctx.corner(corner_name);
  auto lo = chr::library_run_options(corner_vars(corner), chr::LibraryGrids{}, ctx.jobs);
  return faults::run_faults(*ctx.engine, corner, cat, lo, spice::work_root_default() + "/faults/" + corner.name);
}

std::string fault_result_fields(const faults::FaultReport& r) {
  return fmt::format("faults_caught={}/{} baseline={} rep_delay_pct={:.3g} rep_constraint_ps={:.3g}", r.caught(),
                     r.faults.size(), r.baseline_passes() ? "pass" : "FAIL", 100 * r.rep_delay_rel,
                     r.rep_constraint_s * 1e12);
}

void add_faults(CLI::App& app, GlobalOptions& g) {
  auto corner = std::make_shared<std::string>("tt_1p20V_25C");
  auto* cmd = app.add_subcommand("faults", "plant faults and show each caught by a value on its arc");
  cmd->add_option("--corner", *corner, "corner name");
  cmd->callback([&g, corner] {
    auto ctx = open_context(g);
    auto r = run_fault_check(ctx, *corner);
    fmt::print("{}\nwall {:.0f} s\nRESULT {}\n", faults::fault_table(r), r.wall_s, fault_result_fields(r));
    std::fflush(stdout);
    if (r.caught() != static_cast<int>(r.faults.size()) || !r.baseline_passes())
      throw Error(fmt::format("faults at {}: {} of {} caught, baseline {}", *corner, r.caught(), r.faults.size(),
                              r.baseline_passes() ? "passes" : "fails"));
  });
}

}  // namespace ebcml::cli
