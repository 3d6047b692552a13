#include "nm/cell_dc_nm.h"

#include <algorithm>

#include <fmt/format.h>

#include "cells/testbench.h"
#include "deck/render.h"
#include "deck/spice_line.h"
#include "kit/corner_vars.h"
#include "sizing/probe.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::nm {

namespace {

// The probe input driven single-ended: P moves by vd, N stays at the common mode (the reference).
std::string se_driven_input(const cells::Cell& c, const std::string& pin, const std::string& vd_node) {
  std::string p = to_lower(pin);
  std::string cm = fmt::format("(({})+({}))/2", cells::level_hi(c, pin), cells::level_lo(c, pin));
  return deck::bsource_v("B" + pin + "_P", p + "_p", "0", fmt::format("{} + v({})", deck::brace(cm), vd_node)) + "\n" +
         deck::vsource("V" + pin + "_N", p + "_n", "0", deck::brace(cm)) + "\n";
}

}  // namespace

CellDcNm measure_cell_dc_nm(spice::Engine& engine, const kit::Corner& corner, const cells::Cell& cell,
                            const std::map<std::string, double>& params, DcMode mode) {
  const bool se = mode == DcMode::single_ended;
  const DcNmSpec ranges = default_dc_spec(cell.bipolar() ? Device::bipolar : Device::mos);
  const sizing::Probe pr = sizing::probe_for(cell);
  std::string inputs;
  for (auto& pin : cell.inputs) {
    if (pin == pr.pin)
      inputs += se ? se_driven_input(cell, pin, "vd") : cells::dc_driven_input(cell, pin, "vd");
    else
      inputs += cells::static_input(cell, pin, pr.held.count(pin) ? pr.held.at(pin) : 0);
  }
  // probe out_p rises with the input's P side: the inverting view reads out_n.
  const std::string out_inv = pr.out_n, out_other = pr.out_p;
  const double vsup = cell.bipolar() ? corner.vcc_v : corner.vdd_v;
  const bool sf = !cell.follower_tails.empty();
  const double vsw = params.count("vsw") ? params.at("vsw") : cell.family.vswing_v;
  deck::Vars v = kit::corner_vars(corner);
  v.insert({
      {"netlist", cell.netlist},
      {"params", cells::param_line(cell, vsup, params)},
      {"supplies", cells::supply_lines(cell)},
      {"inputs", inputs},
      {"instance", cells::instance_line(cell, "XDUT")},
      {"range_v", format_double(se ? ranges.range_se_v : ranges.range_v)},
      {"step_v", format_double(ranges.step_v)},
      {"level_v", format_double(vsw / (se ? 4.0 : 2.0))},
      {"out_inv", out_inv},
      {"vo_expr", se ? fmt::format("v({}) - $vmid_s", out_inv) : fmt::format("v({}) - v({})", out_inv, out_other)},
      {"vo_ac", se ? fmt::format("v({})", out_inv) : fmt::format("v({}) - v({})", out_inv, out_other)},
      // The follower's shift (book §2.4.5, eq. 7.43): its gate is the pair's internal output X.
      {"extra_name", "sf_shift"},
      {"extra_expr", sf ? fmt::format("v(xdut.{}) - v({})", out_inv == "z_n" ? "x_n" : "x_p", out_inv) : "0*v(vd)"},
  });
  CellDcNm out;
  DcNmResult& r = out.r;
  r.cell = cell.name;
  r.corner = corner.name;
  r.device = cell.bipolar() ? Device::bipolar : Device::mos;
  r.mode = mode;
  r.temp_c = corner.temp_c;
  r.deck_name = fmt::format("cell_dc_transfer[{}/{}/{}]", cell.name, corner.name, se ? "se" : "diff");
  std::string text = deck::render_file(deck::decks_dir() + "/cell_dc_transfer.sp", v);
  auto m = engine.measure(text, r.deck_name);
  r.vbias_v = params.count("vbn") ? params.at("vbn") : 0.0;
  read_transfer(r, m);
  out.av_ac = measured(r, m, "av_ac");
  out.sf_shift_v = measured(r, m, "sf_shift");
  return out;
}

}  // namespace ebcml::nm
