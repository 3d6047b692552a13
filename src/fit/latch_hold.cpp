#include "fit/latch_hold.h"

#include <cmath>
#include <map>

#include <fmt/format.h>

#include "cells/testbench.h"
#include "defaults.h"
#include "deck/render.h"
#include "kit/corner_vars.h"
#include "spice/sweep.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::fit {

std::vector<HoldCheck> check_latch_hold(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell,
                                        const std::vector<sizing::Target>& targets) {
  if (cell.sequential != "latch")
    throw Error(1813, fmt::format("{}: hold check of {}: not a latch", cell.netlist, cell.name));
  sizing::Sizer sizer(eng, corner, cell);
  const auto sized = sizer.size(targets);
  std::string inputs;
  for (auto& pin : cell.inputs) {
    if (pin == cell.clock)
      inputs += cells::step_input(cell, pin, "t0", "t0+tper", "tedge");
    else if (pin == cell.data)
      inputs += cells::step_input(cell, pin, "0.5*t0", "t0+2*tper", "tedge");
    else
      inputs += cells::static_input(cell, pin, 0);
  }
  const std::string out = to_lower(cell.outputs.begin()->first);
  deck::Vars v = kit::corner_vars(corner);
  v.insert({{"cell", cell.name},
            {"pin", cell.clock},
            {"netlist", cell.netlist},
            {"params", cells::param_line(cell, sizer.supply_v())},
            {"supplies", cells::supply_lines(cell)},
            {"inputs", inputs},
            {"instance", cells::instance_line(cell, "XDUT")},
            {"out_p", out + "_p"},
            {"out_n", out + "_n"},
            {"playback", ""}});
  spice::SweepSpec spec;
  spec.name = "latch_hold_" + cell.name + "_" + corner.name;
  spec.base_deck = deck::render_file(deck::decks_dir() + "/delay_tran.sp", v);
  const double edge = 1e-12;
  spec.body = deck::render_file(
      deck::decks_dir() + "/latch_hold_point.control",
      {{"vout", fmt::format("v({0}_p) - v({0}_n)", out)},
       {"tran_tmax", cell.bipolar() ? fmt::format(" 0 {:g}", defaults::kNpnTranMaxStepEdges * edge) : ""}});
  spec.outputs = {"v_loaded", "v_end_early", "v_end"};
  std::map<std::string, spice::SweepColumn> cols;
  auto add = [&](const std::string& k, double x, bool alter) {
    auto& c = cols[k];
    c.name = k;
    c.alter = alter;
    c.values.push_back(x);
  };
  for (auto& s : sized) {
    for (auto& [k, x] : s.params) add(k, x, true);
    add("cl", 0.0, true);
    add("tper", defaults::kLatchHoldLoad_s, true);
    add("tedge", edge, true);
    add("t0", 20e-12, true);
    add("thold", defaults::kLatchHoldTime_s, false);
  }
  for (auto& [k, c] : cols) spec.columns.push_back(c);
  auto r = eng.sweep(spec);
  std::vector<HoldCheck> hs(sized.size());
  for (size_t i = 0; i < sized.size(); ++i) {
    const auto& pt = r.points[i];
    if (!pt.ok) throw Error::passed(pt.error);
    auto& h = hs[i];
    h.target = targets[i];
    const std::string where = fmt::format("{} point {}", spec.name, i);
    h.v_loaded_v = spice::point_value(pt, "v_loaded", where);
    h.v_end_v = spice::point_value(pt, "v_end", where);
    h.v_end_early_v = spice::point_value(pt, "v_end_early", where);
    const double half = sized[i].target.vswing_v / 2;
    h.holds = h.v_loaded_v > 0.5 * half && h.v_end_v > 0.5 * half &&
              std::abs(h.v_end_v - h.v_end_early_v) < 0.01 * sized[i].target.vswing_v;
  }
  return hs;
}

}  // namespace ebcml::fit
