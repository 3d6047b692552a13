// ebcml playback CELL...: the fitted delay model as a delay element in ngspice, against the
// transistor netlist on points the fit never saw.
#include <fmt/format.h>

#include "cells/catalog.h"
#include "cli/commands.h"
#include "fit/playback.h"
#include "spice/pool.h"
#include "util/error.h"

namespace ebcml::cli {

void add_playback(CLI::App& app, GlobalOptions& g) {
  struct Opts {
    std::vector<std::string> cells;
    std::string corner = "tt_1p20V_25C", arc;
    std::vector<double> swings, cls;
  };
  auto o = std::make_shared<Opts>();
  auto* cmd = app.add_subcommand("playback", "play the fitted delay model back in ngspice against the cell");
  cmd->add_option("cells", o->cells, "cell names from cells/cells.yaml")->required();
  cmd->add_option("--corner", o->corner, "corner name");
  cmd->add_option("--arc", o->arc, "input pin or IN->OUT (default: each cell's default arc)");
  cmd->add_option("--vswing", o->swings, "swings to play back at (V; default: the fitted swings)");
  cmd->add_option("--cl", o->cls, "loads to play back at (F; default: 3 and 25 fF)");
  cmd->callback([&g, o] {
    auto ctx = open_context(g);
    auto cat = cells::load_catalog(cells::default_catalog_path());
    const auto& corner = ctx.corner(o->corner);
    std::vector<fit::PlaybackResult> res(o->cells.size());
    std::vector<std::function<void()>> jobs;
    for (size_t k = 0; k < o->cells.size(); ++k)
      jobs.push_back([&, k] {
        const auto& cell = cat.cell(o->cells[k]);
        res[k] = fit::playback(*ctx.engine, corner, cell, fit::fit_cell(*ctx.engine, corner, cell, o->arc), o->swings,
                                o->cls);
      });
    auto rep = spice::run_pool(jobs, ctx.jobs, "playback");
    if (!rep.errors.empty()) throw Error(rep.errors.front());
    double worst = 0;
    size_t n = 0;
    double bound = 0;
    bool within = true;
    fmt::print("{:<14} {:<6} {:<22} {:>10} {:>6} {:>8} {:>12} {:>12} {:>8} {:>8}\n", "cell", "arc", "model", "Iss (uA)",
               "Vsw", "CL (fF)", "ngspice (ps)", "model (ps)", "err %", "bound %");
    for (auto& r : res) {
      for (auto& p : r.points)
        fmt::print("{:<14} {:<6} {:<22} {:>10.4g} {:>6.3f} {:>8.3g} {:>12.4f} {:>12.4f} {:>+8.2f} {:>8.2f}\n", r.cell,
                   r.arc, r.form, p.at.iss_a * 1e6, p.at.vswing_v, p.at.cl_f * 1e15, p.cell_tau_s * 1e12,
                   p.model_tau_s * 1e12, p.err_pct, r.bound_pct);
      worst = std::max(worst, r.worst_pct);
      bound = std::max(bound, r.bound_pct);
      within = within && r.worst_pct <= r.bound_pct;
      n += r.points.size();
    }
    fmt::print("RESULT playback_cells={} points={} playback_worst_pct={:.2f} bound_pct={:.2f} within_bound={}\n",
               res.size(), n, worst, bound, within ? "yes" : "no");
  });
}

}  // namespace ebcml::cli
