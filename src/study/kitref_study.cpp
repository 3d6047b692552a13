#include "study/kitref_study.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>

#include <fmt/format.h>

#include "char/characterize.h"
#include "char/kit_cell_spec.h"
#include "char/kit_reference.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::study {

namespace {

// The kit's library of a corner: tt_1p20V_25C -> sg13g2_stdcell_typ_1p20V_25C.lib.
std::string kit_lib_path(const kit::Kit& kit, const std::string& corner) {
  static const std::map<std::string, std::string> proc = {{"tt", "typ"}, {"ss", "slow"}, {"ff", "fast"}};
  auto us = corner.find('_');
  auto it = proc.find(corner.substr(0, us));
  if (us == std::string::npos || it == proc.end())
    throw Error(fmt::format("corner {}: the kit ships Liberty only for tt/ss/ff corners", corner));
  return fmt::format("{}/sg13g2_stdcell_{}{}.lib", kit.stdcell_lib_dir(), it->second, corner.substr(us));
}

}  // namespace

std::string KitrefSummary::result_line() const {
  return fmt::format("RESULT kitref_cells={} tables={} kitref_median_pct={:.1f} kitref_worst_pct={:.1f}", cells, tables,
                     worst_median_pct, worst_pct);
}

KitrefSummary kitref_study(Context& ctx, const KitrefOptions& o) {
  std::string dump;
  auto t0 = std::chrono::steady_clock::now();
  const auto& corner = ctx.corner(o.corner);
  auto lib = liberty::LibertyFile::read(kit_lib_path(ctx.kit, o.corner));
  int tables = 0;
  double worst_median = 0, worst = 0;
  for (auto& name : o.cells) {
    cells::CellSpec spec = chr::kit_cell_spec(ctx.kit.stdcell_spice(), lib, name, corner.vdd_v);
    chr::KitGrids grids = chr::kit_grids(lib, name);
    chr::CharOptions opt;
    opt.corner = corner;
    opt.transitions_s = grids.transitions_s;
    opt.loads_f = grids.loads_f;
    opt.constraint_data_s = grids.constraint_data_s;
    opt.constraint_clock_s = grids.constraint_clock_s;
    opt.constraint_load_f = grids.loads_f.front();
    opt.constraints = !o.no_constraints && !grids.constraint_data_s.empty();
    opt.resolution_s = o.resolution_ps * 1e-12;
    opt.jobs = ctx.jobs;
    if (o.step_ohm >= 0) opt.step_ohm = o.step_ohm;
    if (o.constraint_step > 0) opt.constraint_step_fraction = o.constraint_step;
    if (o.max_step_ps > 0) opt.max_step_s = o.max_step_ps * 1e-12;
    auto tc = std::chrono::steady_clock::now();
    chr::CellResult r = chr::characterize(*ctx.engine, spec, opt);
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - tc).count();
    auto cmp = chr::compare_with_kit(r.cell, lib);
    if (o.profile)
      for (auto& [job, s] : r.job_wall_s) fmt::print("  job {:<40} {:8.1f} s\n", job, s);
    for (auto& p : r.cell.pins)
      for (auto& a : p.timing)
        for (auto& [tn, t] : std::vector<std::pair<std::string, std::optional<liberty::Table>>>{
                 {"cell_rise", a.cell_rise}, {"cell_fall", a.cell_fall}, {"rise_transition", a.rise_transition},
                 {"fall_transition", a.fall_transition}, {"rise_constraint", a.rise_constraint},
                 {"fall_constraint", a.fall_constraint}})
          if (t)
            for (size_t i = 0; i < t->values.size(); ++i)
              for (size_t j = 0; j < t->values[i].size(); ++j)
                dump += fmt::format("{} {} {} {} {} {} {} {} {}\n", name, p.name, a.related_pin, a.timing_type,
                                    a.when.empty() ? "-" : a.when, tn, i, j, t->values[i][j]);
    fmt::print("{}  ({:.1f} s)\n", name, wall);
    fmt::print("  {:<5} {:<8} {:<14} {:<10} {:<16} {:>3} {:>8} {:>8}  {}\n", "pin", "related", "timing_type", "when",
               "table", "n", "med_%", "worst_%", "worst point ours/kit (ps)");
    for (auto& c : cmp) {
      if (c.n == 0) {
        fmt::print("  {:<5} {:<8} {:<14} {:<10} {:<16} {:>3}  (no kit table)\n", c.pin, c.related_pin, c.timing_type,
                   c.when.empty() ? "-" : c.when, c.table, 0);
        continue;
      }
      ++tables;
      worst_median = std::max(worst_median, c.median_pct);
      worst = std::max(worst, c.worst_pct);
      fmt::print("  {:<5} {:<8} {:<14} {:<10} {:<16} {:>3} {:>8.1f} {:>8.1f}  {:.2f}/{:.2f}\n", c.pin, c.related_pin,
                 c.timing_type, c.when.empty() ? "-" : c.when, c.table, c.n, c.median_pct, c.worst_pct,
                 c.worst_ours * 1e12, c.worst_kit * 1e12);
    }
    for (auto& p : r.cell.pins) {
      if (p.direction != "input") continue;
      auto kc = lib.capacitance_f(name, p.name);
      auto rf = r.pin_cap_rise_fall_f.at(p.name);
      fmt::print("  pin {} capacitance {:.3f} fF (rise {:.3f}, fall {:.3f}); kit {:.3f} fF ({:+.1f} %)\n", p.name,
                 p.capacitance_f * 1e15, rf.first * 1e15, rf.second * 1e15, kc.value_or(0) * 1e15,
                 kc ? 100.0 * (p.capacitance_f - *kc) / *kc : 0.0);
    }
    for (auto& t : r.constraints) {
      double wmax = 0, wpf = 0, dmax = 0;
      for (size_t i = 0; i < t.pushout.values.size(); ++i)
        for (size_t j = 0; j < t.pushout.values[i].size(); ++j) {
          wmax = std::max(wmax, t.pushout_width.values[i][j]);
          wpf = std::max(wpf, t.passfail_width.values[i][j]);
          dmax = std::max(dmax, std::abs(t.pushout.values[i][j] - t.passfail.values[i][j]));
        }
      fmt::print("  {} {}_constraint: pushout-passfail up to {:.1f} ps; bracket width <= {:.2f} ps (pushout), "
                 "{:.2f} ps (pass-fail); {} transients\n",
                 t.timing_type, t.data_rise ? "rise" : "fall", dmax * 1e12, wmax * 1e12, wpf * 1e12, t.transients);
    }
    std::fflush(stdout);  // before the next cell's progress line on stderr
  }
  if (!o.dump.empty()) write_file_atomic(o.dump, dump);
  double el = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  fmt::print("wall {:.1f} s with {} jobs\n", el, ctx.jobs);
  return {static_cast<int>(o.cells.size()), tables, worst_median, worst};
}

}  // namespace ebcml::study
