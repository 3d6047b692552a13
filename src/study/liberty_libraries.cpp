#include "study/liberty_libraries.h"

#include <chrono>
#include <cstdio>
#include <filesystem>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "char/corner_library.h"
#include "char/liberty_report.h"
#include "char/truth_report.h"
#include "deck/render.h"
#include "liberty/writer.h"
#include "sta/c2q_sidecar.h"
#include "util/error.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace ebcml::study {

void liberty_libraries(Context& ctx, const LibertyOptions& o) {
  auto t0 = std::chrono::steady_clock::now();
  // A cell whose entry or netlist is wrong fails the run only when it is asked for (run_corner), and
  // with --keep-going not even then: it is left out and named.
  auto cat = cells::load_catalog(o.catalog.empty() ? cells::default_catalog_path() : o.catalog, true);
  fs::create_directories(o.out_dir);
  std::vector<chr::CornerRun> runs;
  std::vector<std::string> libs;
  std::vector<std::string> results;
  for (auto& name : o.corners) {
    const auto& corner = ctx.corner(name);
    auto lo = chr::library_run_options(corner, o.grids, ctx.jobs);
    lo.cells = o.cells;
    lo.keep_going = o.keep_going;
    lo.c2q_model = !o.no_c2q_model;
    lo.step_check = !o.no_step_check;
    lo.char_opt.constraints = !o.no_constraints;
    auto r = chr::run_corner(*ctx.engine, corner, cat, lo);
    auto lib = chr::corner_library(r);
    std::string path = fmt::format("{}/ebcml_{}.lib", o.out_dir, corner.name);
    liberty::write_library_file(lib, path);
    write_file_atomic(sta::c2q_sidecar_path(path), chr::c2q_sidecar_text(r));
    int arcs = 0, left = 0;
    for (auto& c : lib.cells)
      for (auto& p : c.pins) arcs += static_cast<int>(p.timing.size());
    for (auto& c : r.cells) left += !c.error.empty();
    for (auto& c : r.cells)
      if (!c.error.empty()) warn(3614, fmt::format("{} left out: {}", c.cell->name, c.error));
    fmt::print("{}: {} cells, {} timing groups, {:.0f} s, {} ngspice runs\n", path, lib.cells.size(), arcs, r.wall_s,
               r.ngspice_runs);
    std::fflush(stdout);
    auto pct = [](const std::optional<double>& x) { return x ? fmt::format("{:.3g}", *x) : std::string("na"); };
    const auto eb = chr::error_summary(r);
    results.push_back(fmt::format("RESULT corner={} cells={} arcs={} left_out={} c2q_model_worst_pct={} "
                                  "dq_model_worst_pct={} interp_median_pct={} interp_worst_pct={} "
                                  "constraint_interp_worst_ps={} wall_s={:.0f}",
                                  corner.name, lib.cells.size(), arcs, left, pct(r.c2q_worst_pct),
                                  pct(r.dq_worst_pct), pct(eb ? std::optional<double>(eb->median_pct) : std::nullopt),
                                  pct(eb ? std::optional<double>(eb->worst_pct) : std::nullopt),
                                  pct(eb ? std::optional<double>(eb->constraint_worst_ps) : std::nullopt), r.wall_s));
    runs.push_back(std::move(r));
    libs.push_back(path);
  }
  if (!o.no_report) {
    std::string path = o.report.empty() ? deck::project_dir() + "/reports/liberty.md" : o.report;
    std::string cmdline = "ebcml liberty -o " + o.out_dir;
    for (auto& c : o.corners) cmdline += " --corner " + c;
    if (!o.cells.empty()) cmdline += " --cells";
    for (auto& c : o.cells) cmdline += " " + c;
    write_file_atomic(path, chr::liberty_report(runs, libs, cmdline));
    fmt::print("report {}\n", path);
  }
  fmt::print("wall {:.0f} s with {} jobs\n",
             std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(), ctx.jobs);
  for (auto& l : results) fmt::print("{}\n", l);
}

}  // namespace ebcml::study
