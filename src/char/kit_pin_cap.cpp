#include "kit/corner_vars.h"
#include "char/kit_pin_cap.h"

#include <algorithm>
#include <set>

#include <fmt/format.h>

#include "char/kit_deck.h"
#include "char/kit_scenario.h"
#include "char/sweep_retry.h"
#include "util/error.h"
#include "util/median.h"
#include "util/text.h"

namespace ebcml::chr {

std::vector<KitPinCapState> measure_kit_pin_cap_states(spice::Engine& eng, const cells::CellSpec& c, const KitLogic& m,
                                                       const std::string& pin, const std::vector<double>& tin,
                                                       const std::vector<double>& all_loads, const KitOptions& ko,
                                                       const std::map<std::string, bool>* only) {
  const CharOptions& o = ko.base;
  const double vdd = c.supplies_v.at("VDD");
  std::vector<double> loads = {all_loads.front(), all_loads[all_loads.size() / 2], all_loads.back()};
  loads.erase(std::unique(loads.begin(), loads.end()), loads.end());
  std::vector<KitPinCapState> out;
  std::set<std::string> seen;
  for (auto& [v0, s0] : kit_reachable(m)) {
    if (m.bit(v0, pin) || (m.sequential() && (s0.q == Logic::X))) continue;
    if (only) {
      bool match = true;
      for (auto& [p, b] : *only) match = match && (p == pin || m.bit(v0, p) == b);
      if (!match || !out.empty()) continue;
    }
    const std::string label = m.label(v0) + (m.sequential() ? " state=" + logic_name(s0.q) : "");
    if (!seen.insert(label).second) continue;
    KitDelayTest up, down;
    KitLogic::Vec st = 0;
    auto path = kit_path(m, kit_power_up_starts(m), v0, s0, &st);
    up.seq.start = st;
    up.seq.setup = *path;
    up.seq.v0 = v0;
    up.seq.s0 = s0;
    up.edge = {pin, true};
    up.output = m.outputs().front();
    const KitLogic::Vec v1 = m.with(v0, pin, true);
    down.seq.v0 = v1;
    down.seq.s0 = m.step(s0, v0, v1);
    down.edge = {pin, false};
    down.output = up.output;
    KitTopology topo = kit_delay_topology(m, {up, down});
    spice::SweepSpec spec;
    spec.name = fmt::format("kit_pin_cap_{}_{}_{}", c.name, pin, label);
    spec.base_deck = kit_base_deck(c, m, topo, kit::corner_vars(o.corner), vdd, ko.rpull_ohm, "pin capacitance of " + pin + ", " + label);
    spec.body = deck::render_file(deck::decks_dir() + "/kit_pin_cap.control",
                                  {{"cell", c.name}, {"pin", pin}, {"title", label}});
    spec.outputs = {"ebc_q0", "ebc_q1", "ebc_q0h", "ebc_q1h"};
    std::map<std::string, spice::SweepColumn> cols;
    std::vector<std::string> order;
    auto put = [&](const std::string& n, bool alter, double v) {
      if (!cols.count(n)) cols[n] = {n, alter, {}}, order.push_back(n);
      cols[n].values.push_back(v);
    };
    for (double t : tin)
      for (double l : loads) {
        KitTimes x = kit_delay_times(topo, t, l, o);
        for (size_t k = 0; k < x.te.size(); ++k) {
          put(fmt::format("te{}", k), true, x.te[k]);
          put(fmt::format("tf{}", k), true, x.tf[k]);
        }
        put("cl", true, l);
        put("tstep_s", false, x.tstep);
        put("tend", false, x.tend);
        for (size_t j = 0; j < 2; ++j) {
          put(fmt::format("tb{}", j), false, x.tb[j]);
          put(fmt::format("tr{}", j), false, t / 0.6);
        }
      }
    for (auto& n : order) spec.columns.push_back(cols[n]);
    auto res = sweep_with_step_retry(eng, spec);
    std::vector<double> r, f, rh, fh;
    for (size_t k = 0; k < res.points.size(); ++k) {
      const auto& p = res.points[k];
      if (!p.ok) throw Error::passed(p.error);
      const std::string where = fmt::format("{}/kit_seq.sp [{}]: point {}", deck::decks_dir(), spec.name, k);
      r.push_back(-spice::point_value(p, "ebc_q0", where) / vdd);
      f.push_back(spice::point_value(p, "ebc_q1", where) / vdd);
      rh.push_back(-spice::point_value(p, "ebc_q0h", where) / (0.5 * vdd));
      fh.push_back(spice::point_value(p, "ebc_q1h", where) / (0.5 * vdd));
    }
    out.push_back({label, median(r), median(f), median(rh), median(fh)});
  }
  if (only && out.empty())
    throw Error(2251, fmt::format("{}: cell {}: no reachable state with {} for pin {}", c.netlist, c.name, m.label(0), pin));
  return out;
}

}  // namespace ebcml::chr
