// ebcml size CELL: book §7.3 sizing of one cell at a corner, verified by ngspice: prints the sizes,
// the region (L/M/H with I_LOW, I_HIGH) and the measured swing, Av and Iss of the sized cell.
#include <cmath>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "cli/commands.h"
#include "sizing/sizer.h"

namespace ebcml::cli {

void add_size(CLI::App& app, GlobalOptions& g) {
  struct Opts {
    std::string cell, corner = "tt_1p20V_25C";
    double iss_a = 0, vswing_v = 0, av = 0;
    bool update = false;
  };
  auto o = std::make_shared<Opts>();
  auto* cmd = app.add_subcommand("size", "size a cell (book §7.3) and verify it with ngspice");
  cmd->add_option("cell", o->cell, "cell name from cells/cells.yaml")->required();
  cmd->add_option("--corner", o->corner, "corner name");
  cmd->add_option("--iss", o->iss_a, "bias current in A (default: the family's)");
  cmd->add_option("--vswing", o->vswing_v, "differential logic swing in V (default: the family's)");
  cmd->add_option("--av", o->av, "small-signal gain (default: the family's)");
  cmd->add_flag("--update-netlist", o->update, "write the sizes as the netlist's parameter defaults");
  cmd->callback([&g, o] {
    auto ctx = open_context(g);
    auto cat = cells::load_catalog(cells::default_catalog_path());
    const auto& cell = cat.cell(o->cell);
    const auto& corner = ctx.corner(o->corner);
    sizing::Target t{o->iss_a > 0 ? o->iss_a : cell.family.iss_a, o->vswing_v > 0 ? o->vswing_v : cell.family.vswing_v,
                     o->av > 0 ? o->av : cell.family.av};
    sizing::Sizer sizer(*ctx.engine, corner, cell);
    auto lim = sizer.limits(t.vswing_v, t.av);
    auto p = sizer.size({t}).front();
    fmt::print("cell {} ({}, {} load) at {}\n", cell.name, cell.kind, cell.load, corner.name);
    fmt::print("target: Iss = {:.4g} A  Vswing = {:.4g} V  Av = {:.3g}\n", t.iss_a, t.vswing_v, t.av);
    if (!cell.bipolar()) fmt::print("I_LOW = {:.4g} A (eq. 7.21)  ", lim.i_low_a);
    fmt::print("I_HIGH = {:.4g} A (eq. 7.16)  region {}\n", lim.i_high_a, sizing::region_name(p.region));
    fmt::print("sizes:");
    for (auto& [k, v] : p.params) fmt::print(" {}={:.5g}", k, v);
    fmt::print("\n");
    double nm = cell.bipolar() ? std::nan("")
                               : p.vswing_v / 2 * (1 - std::sqrt(2.0) / p.av * std::sqrt(1 - 1 / (std::sqrt(2.0) * p.av)));
    if (cell.bipolar()) {
      // The bipolar pair's gain is set by the swing (eq. 2.10), not by sizing.
      fmt::print("measured: Vswing = {:.5g} V ({:+.2f} %)  Av = {:.4g} (eq. 2.10: {:.3g}; not a sizing variable)  "
                 "Iss = {:.5g} A  after {} op sessions\n",
                 p.vswing_v, 100 * (p.vswing_v / t.vswing_v - 1), p.av, t.av, p.iss_a, p.iterations);
    } else {
      fmt::print("measured: Vswing = {:.5g} V ({:+.2f} %)  Av = {:.4g} ({:+.2f} %)  Iss = {:.5g} A  after {} op sessions\n",
                 p.vswing_v, 100 * (p.vswing_v / t.vswing_v - 1), p.av, 100 * (p.av / t.av - 1), p.iss_a, p.iterations);
    }
    if (!cell.bipolar()) fmt::print("NM (eq. 2.47 at the measured swing and gain) = {:.4g} V\n", nm);
    if (o->update) {
      cells::update_subckt_defaults(cell.netlist, p.params);
      fmt::print("updated the parameter defaults of {}\n", cell.netlist);
    }
    fmt::print("headroom ({}): tail {:.3f} V  lower {:.3f} V  upper {:.3f} V\n",
               cell.bipolar() ? "Vce" : "Vds - Vdsat", p.headroom_v.at("tail"), p.headroom_v.at("lower"),
               p.headroom_v.at("upper"));
  });
}

}  // namespace ebcml::cli
