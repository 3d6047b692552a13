// ebcml keep-alive [CELL] [--corner C]: the keep-alive bias split of Kakani-Dai-Jaeger on the npn13G2
// CML latch (fit/keep_alive.h), delay and swing against the plain latch; writes
// reports/keep-alive-CELL.md. Last line: RESULT cell= corner= ckq_change_pct_min= ckq_change_pct_max=
// swing_against_change_pct=
#include <algorithm>
#include <memory>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "cli/commands.h"
#include "fit/keep_alive.h"
#include "util/text.h"

namespace ebcml::cli {

void add_keep_alive(CLI::App& app, GlobalOptions& g) {
  struct Opts {
    std::string cell = "cml_latch_r";
    std::string corner = "tt_1p20V_25C";
    std::string report;
  };
  auto o = std::make_shared<Opts>();
  auto* cmd = app.add_subcommand("keep-alive", "keep-alive bias split on the CML latch: delay and swing vs the plain bias");
  cmd->add_option("cell", o->cell, "cml_latch_r or cml_latch_p");
  cmd->add_option("--corner", o->corner, "corner name");
  cmd->add_option("--report", o->report, "markdown report (default reports/keep-alive-CELL.md)");
  cmd->callback([&g, o] {
    auto ctx = open_context(g);
    auto cat = cells::load_catalog(cells::default_catalog_path());
    auto r = fit::run_keep_alive(*ctx.engine, ctx.corner(o->corner), cat.cell(o->cell));
    std::string md = fit::keep_alive_markdown(r);
    std::string path = o->report.empty() ? deck::project_dir() + "/reports/keep-alive-" + r.cell + ".md" : o->report;
    write_file_atomic(path, md);
    fmt::print("{}report {}\n", md, path);
    double lo = 1e9, hi = -1e9, sw = -1e9;
    for (auto& p : r.points) lo = std::min(lo, p.change_pct()), hi = std::max(hi, p.change_pct());
    for (size_t k = 0; k < r.iss.size(); ++k)
      sw = std::max(sw, 100 * (std::fabs(r.ka[k].v_hold_against) / std::fabs(r.plain[k].v_hold_against) - 1));
    fmt::print("RESULT cell={} corner={} ckq_change_pct_min={:.1f} ckq_change_pct_max={:.1f} swing_against_change_pct={:.1f}\n",
               r.cell, r.corner, lo, hi, sw);
  });
}

}  // namespace ebcml::cli
