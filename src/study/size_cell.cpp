#include "study/size_cell.h"

#include <cmath>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "nm/cell_dc_nm.h"
#include "nm/noise_margin.h"
#include "sizing/probe.h"
#include "sizing/sizer.h"

namespace ebcml::study {

void size_cell(Context& ctx, const SizeOptions& o) {
  auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto& cell = cat.cell(o.cell);
  const auto& corner = ctx.corner(o.corner);
  sizing::Target t{o.iss_a > 0 ? o.iss_a : cell.family.iss_a, o.vswing_v > 0 ? o.vswing_v : cell.family.vswing_v,
                   o.av > 0 ? o.av : cell.family.av};
  sizing::Sizer sizer(*ctx.engine, corner, cell);
  auto lim = sizer.limits(t.vswing_v, t.av);
  auto p = o.as_is ? sizer.bias(t.iss_a) : sizer.size({t}).front();
  fmt::print("cell {} ({}, {} load) at {}\n", cell.name, cell.kind, cell.load, corner.name);
  fmt::print("target: Iss = {:.4g} A  Vswing = {:.4g} V  Av = {:.3g}\n", t.iss_a, t.vswing_v, t.av);
  if (!cell.bipolar()) fmt::print("I_LOW = {:.4g} A (eq. 7.21)  ", lim.i_low_a);
  fmt::print("I_HIGH = {:.4g} A (eq. 7.16)  region {}\n", lim.i_high_a, sizing::region_name(p.region));
  fmt::print("sizes:");
  for (auto& [k, v] : p.params) fmt::print(" {}={:.5g}", k, v);
  fmt::print("\n");
  if (cell.bipolar()) {
    // The bipolar pair's gain is set by the swing (eq. 2.10), not by sizing.
    fmt::print("measured: Vswing = {:.5g} V ({:+.2f} %)  Av = {:.4g} (eq. 2.10: {:.3g}; not a sizing variable)  "
               "Iss = {:.5g} A  after {} op sessions\n",
               p.vswing_v, 100 * (p.vswing_v / t.vswing_v - 1), p.av,
               p.vswing_v / (4 * nm::thermal_voltage_v(corner.temp_c)), p.iss_a, p.iterations);
  } else {
    fmt::print("measured: Vswing = {:.5g} V ({:+.2f} %)  Av = {:.4g} ({:+.2f} %)  Iss = {:.5g} A  after {} op sessions\n",
               p.vswing_v, 100 * (p.vswing_v / t.vswing_v - 1), p.av, 100 * (p.av / t.av - 1), p.iss_a, p.iterations);
  }
  auto dc = nm::measure_cell_dc_nm(*ctx.engine, corner, cell, p.params, nm::DcMode::differential);
  const double nm_f = *nm::nm_formula_v(dc.r);
  fmt::print("NM measured (DC sweep, slope -1 points): NM_H = {:.4f} V  NM_L = {:.4f} V  NM = {:.4f} V;  "
             "{} at the sweep's swing {:.4f} V and gain {:.3f}: {:.4f} V ({:+.1f} %)\n",
             dc.r.nm_h_v, dc.r.nm_l_v, dc.r.nm_v, cell.bipolar() ? "eq. 2.14" : "eq. 2.47", dc.r.vswing_v, dc.r.av,
             nm_f, 100 * (dc.r.nm_v / nm_f - 1));
  if (o.update) {
    cells::update_subckt_defaults(cell.netlist, p.params);
    fmt::print("updated the parameter defaults of {}\n", cell.netlist);
  }
  // One-level cells have no lower pair (src/sizing/probe.cpp).
  const bool two_level = !sizing::probe_for(cell).lower_on.empty();
  fmt::print("headroom ({}): tail {:.3f} V  lower {}  upper {:.3f} V\n", cell.bipolar() ? "Vce" : "Vds - Vdsat",
             p.headroom_v.at("tail"), two_level ? fmt::format("{:.3f} V", p.headroom_v.at("lower")) : "-",
             p.headroom_v.at("upper"));
}

}  // namespace ebcml::study
