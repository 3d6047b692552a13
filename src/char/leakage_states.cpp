#include "char/leakage_states.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "char/seq_layout.h"
#include "char/stimulus.h"
#include "char/sweep_retry.h"
#include "deck/render.h"
#include "deck/spice_line.h"
#include "kit/corner_vars.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

namespace {

std::string param(int phase, const std::string& pin) { return fmt::format("x{}_{}", phase, to_lower(pin)); }

// One side of an input: its level in each phase, x = 0 or 1 between v0 and v1.
std::string level(const SideLevels& l, int phase, const std::string& pin) {
  return fmt::format("{{{}+{}*({}-{})}}", format_double(l.v0), param(phase, pin), format_double(l.v1), format_double(l.v0));
}

std::string pwl(const SideLevels& l, const std::string& pin) {
  return fmt::format("pwl(0 {0} {{tphase}} {0} {{tphase+tfast}} {1} {{2*tphase}} {1} {{2*tphase+tfast}} {2})",
                     level(l, 0, pin), level(l, 1, pin), level(l, 2, pin));
}

}  // namespace

LeakageStates measure_leakage_states(spice::Engine& eng, const cells::CellSpec& c, const CharOptions& o) {
  check_ports(c);
  std::vector<std::string> ins;
  for (auto& p : c.pins)
    if (p.input) ins.push_back(p.name);
  const cells::PinSpec* out = nullptr;
  for (auto& p : c.pins)
    if (!p.input) {
      out = &p;
      break;
    }
  if (!out || ins.empty()) throw Error(2267, fmt::format("{}: cell {}: no input or no output", c.netlist, c.name));
  const bool seq = !c.sequential.empty();
  const bool ff = seq && !clock_polarity(c).l0;

  deck::Vars v = kit::corner_vars(o.corner);
  v["cell"] = c.name;
  v["netlist"] = c.netlist;
  v["subckt"] = c.subckt;
  v["ports"] = port_list(c);
  v["supplies"] = supply_lines(c);
  v["loads"] = load_lines(c, "cl");
  v["references"] = reference_lines(c);
  v["supply_power"] = supply_power_expr(c);
  // Twice the settle time per phase: a PMOS-load latch made transparent in the last phase still moved
  // by 10 mV (3 % of its swing) over the last quarter of one settle time at ss; in two, by 1.3 mV.
  const double tphase = 2 * (o.settle_s + o.settle_ohm * o.loads_f.front());
  v["tphase"] = format_double(tphase);
  v["tfast"] = format_double(kFastEdge_s);
  v["tstep"] = format_double(o.max_step_s);
  std::string params = ".param cl=" + format_double(o.loads_f.front());
  std::string inputs;
  for (auto& pin : ins) {
    for (int ph = 0; ph < 3; ++ph) params += " " + param(ph, pin) + "=0";
    auto n = input_nodes(c, c.pin(pin));
    inputs += deck::vsource("VI_" + pin + "_P", n.p, "0", pwl(n.lp, pin)) + "\n";
    if (n.differential) inputs += deck::vsource("VI_" + pin + "_N", n.n, "0", pwl(n.ln, pin)) + "\n";
  }
  v["params"] = params;
  v["inputs"] = inputs;
  auto on = output_nodes(c, *out);
  v["out_p"] = on.p;
  v["out_n"] = on.n;

  spice::SweepSpec spec;
  spec.name = "leakage_" + c.name;
  spec.base_deck = deck::render_file(deck::decks_dir() + "/leakage_state.sp", v);
  spec.body = deck::render_file(deck::decks_dir() + "/leakage_state.control", v);
  spec.outputs = {"ebc_p", "ebc_qa", "ebc_qb"};
  std::map<std::string, spice::SweepColumn> cols;
  struct Row {
    size_t state;
    int stored;
  };
  std::vector<Row> rows;
  const size_t nstates = size_t{1} << ins.size();
  for (size_t s = 0; s < nstates; ++s)
    for (int q = 0; q < (seq ? 2 : 1); ++q) {
      rows.push_back({s, q});
      for (size_t k = 0; k < ins.size(); ++k) {
        const std::string& pin = ins[k];
        const double x = (s >> k) & 1;
        double x0 = x, x1 = x;
        if (seq && pin == c.data_pin) x0 = x1 = q;
        if (seq && pin == c.clock_pin) {
          // A latch opens then closes on the stored value; a flip-flop captures it on 0 -> 1.
          x0 = ff ? 0 : 1;
          x1 = ff ? 1 : 0;
        }
        if (!c.reset_pin.empty() && pin == c.reset_pin) x0 = x1 = 1;  // active low, inactive while storing
        cols[param(0, pin)].values.push_back(x0);
        cols[param(1, pin)].values.push_back(x1);
        cols[param(2, pin)].values.push_back(x);
      }
    }
  for (auto& [name, col] : cols) spec.columns.push_back({name, true, col.values});
  auto res = sweep_with_step_retry(eng, spec);

  LeakageStates r;
  std::vector<double> sum(nstates, 0.0), lo(nstates, 1e9), hi(nstates, -1e9);
  const double swing = std::abs(c.out_levels.high_v - c.out_levels.low_v) * (out->differential ? 2.0 : 1.0);
  for (size_t k = 0; k < rows.size(); ++k) {
    const auto& p = res.points[k];
    const std::string where = fmt::format("{}/leakage_state.sp [{}]: point {} ({})", deck::decks_dir(), spec.name, k,
                                          spice::point_label(spec, k));
    if (!p.ok) throw Error::passed(p.error);
    const double qa = spice::point_value(p, "ebc_qa", where), qb = spice::point_value(p, "ebc_qb", where);
    if (std::abs(qa - qb) > 0.01 * swing)
      throw Error(2268, fmt::format("{}: output {} still moves over the averaging window ({} -> {} V)", where, out->name,
                              format_double(qa), format_double(qb)));
    const double pw = spice::point_value(p, "ebc_p", where);
    sum[rows[k].state] += pw;
    lo[rows[k].state] = std::min(lo[rows[k].state], pw);
    hi[rows[k].state] = std::max(hi[rows[k].state], pw);
  }
  for (size_t s = 0; s < nstates; ++s) {
    std::string when;
    for (size_t k = 0; k < ins.size(); ++k) when += (k ? "&" : "") + std::string((s >> k) & 1 ? "" : "!") + ins[k];
    const double w = sum[s] / (seq ? 2 : 1);
    r.states.push_back({when, w});
    r.mean_w += w / static_cast<double>(nstates);
    r.spread_w = std::max(r.spread_w, hi[s] - lo[s]);
  }
  return r;
}

}  // namespace ebcml::chr
