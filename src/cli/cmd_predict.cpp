// ebcml predict CELL --iss I --vswing V --cl C: the fitted delay model as a calculator (src/fit/
// delay_calculator.h), with its stated error bound; only inside the fitted ranges.
#include <fmt/format.h>

#include "cells/catalog.h"
#include "cli/commands.h"
#include "fit/delay_calculator.h"

namespace ebcml::cli {

void add_predict(CLI::App& app, GlobalOptions& g) {
  struct Opts {
    std::string cell, corner = "tt_1p20V_25C", arc;
    double iss_a = 0, vswing_v = 0, cl_f = 0;
  };
  auto o = std::make_shared<Opts>();
  auto* cmd = app.add_subcommand("predict", "the fitted delay model's delay and error bound at one point");
  cmd->add_option("cell", o->cell, "cell name from cells/cells.yaml")->required();
  cmd->add_option("--iss", o->iss_a, "tail current (A)")->required();
  cmd->add_option("--vswing", o->vswing_v, "differential swing (V)")->required();
  cmd->add_option("--cl", o->cl_f, "load per side (F)")->required();
  cmd->add_option("--corner", o->corner, "corner name");
  cmd->add_option("--arc", o->arc, "input pin or IN->OUT (default: the cell's default arc, e.g. A->Z, CK->Q)");
  cmd->callback([&g, o] {
    auto cat = cells::load_catalog(cells::default_catalog_path());
    const auto& cell = cat.cell(o->cell);
    const fit::GridPoint at{o->iss_a, o->vswing_v, o->cl_f};
    fit::check_fitted_axes(cell, at);  // before any run
    auto ctx = open_context(g);
    const auto& corner = ctx.corner(o->corner);
    const auto fitr = fit::fit_cell(*ctx.engine, corner, cell, o->arc);
    const auto p = fit::predict(*ctx.engine, corner, cell, fitr, at);
    const auto& form = fitr.forms.at(static_cast<size_t>(fitr.calculator)).form.name();
    fmt::print("{} {} at {}: Iss {:.4g} uA, Vswing {:.4g} V, CL {:.4g} fF (W_n {:.4g} um): tau = {:.4f} ps +- {:.2f} % "
               "({}; bound: the fit's worst error on unseen points of regions M, H and between its swings)\n",
               cell.name, fit::arc_name(fitr.arc), corner.name, at.iss_a * 1e6, at.vswing_v, at.cl_f * 1e15,
               p.w_n_m * 1e6, p.tau_s * 1e12, p.bound_pct, form);
    fmt::print("RESULT cell={} arc={} corner={} model={} tau_ps={:.4f} bound_pct={:.2f}\n", cell.name,
               fit::arc_name(fitr.arc), corner.name, form, p.tau_s * 1e12, p.bound_pct);
  });
}

}  // namespace ebcml::cli
