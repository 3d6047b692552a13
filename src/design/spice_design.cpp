#include "design/spice_design.h"

#include <fmt/format.h>

#include "kit/corner_vars.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::design {

namespace {

std::string input_sources(const DesignSpiceSetup& s, double tper_s, double lo, double hi) {
  // Full ramp of a 20-80 % transition t: t / 0.6. Cycle k's value is applied at edge k - 1 + din.
  const double ramp = s.tin_s / 0.6;
  std::string out;
  for (size_t i = 0; i < s.stim.inputs.size(); ++i) {
    const auto nodes = s.spice->driver(s.stim.inputs[i]);
    std::string pwl_p, pwl_n;
    auto point = [&](double t, bool v) {
      pwl_p += fmt::format(" {} {}", format_double(t), format_double(v ? hi : lo));
      pwl_n += fmt::format(" {} {}", format_double(t), format_double(v ? lo : hi));
    };
    bool prev = s.stim.values[0][i];
    point(0.0, prev);
    for (int k = 1; k < s.stim.cycles; ++k) {
      const bool v = s.stim.values[k][i];
      if (v == prev) continue;
      const double tc = (k - 0.5) * tper_s + s.din_s;  // edge k - 1 at (k - 1/2) tper
      point(tc - ramp / 2, prev);
      point(tc + ramp / 2, v);
      prev = v;
    }
    out += fmt::format("VIN_{0}_P {1} 0 PWL({2})\nVIN_{0}_N {3} 0 PWL({4})\n", i, nodes.p, trim(pwl_p), nodes.n, trim(pwl_n));
  }
  return out;
}

// .ic of every register output with an RTL initial value, at its driver and every load pin.
std::string initial_state(const DesignSpiceSetup& s, double lo, double hi) {
  std::string ic;
  for (auto& [net, v] : s.init) {
    const auto& w = s.spice->wire(net);
    std::vector<PairNodes> nodes{s.spice->driver(net)};
    for (auto& l : w.loads) nodes.push_back(s.spice->load(net, l));
    for (auto& n : nodes)
      ic += fmt::format(" v({})={} v({})={}", n.p, format_double(v ? hi : lo), n.n, format_double(v ? lo : hi));
  }
  if (ic.empty()) throw Error(3020, fmt::format("{}: no register has an initial value (give the RTL registers one)", s.netlist->source));
  return ic.substr(1);
}

}  // namespace

std::string design_deck(const DesignSpiceSetup& s, double tper_s, const std::optional<PathProbe>& probe) {
  const double vdd = s.corner.vdd_v;
  const double up_hi = vdd, up_lo = vdd - s.vswing_v / 2;
  const double ck_hi = up_hi - s.level_shift_v, ck_lo = up_lo - s.level_shift_v;
  const double tsample = s.tck_s / 0.6 / 2;  // the capturing clock starts to move
  const int ncyc = s.stim.cycles;
  const std::string decks = deck::decks_dir();

  deck::Vars v = kit::corner_vars(s.corner);
  v["top"] = s.netlist->top;
  v["clock"] = s.clock_port;
  v["tper"] = format_double(tper_s);
  v["tck"] = format_double(s.tck_s);
  v["tin"] = format_double(s.tin_s);
  v["din"] = format_double(s.din_s);
  v["cout"] = format_double(s.cout_f);
  v["ck_lo"] = format_double(ck_lo);
  v["ck_hi"] = format_double(ck_hi);
  v["in_lo"] = format_double(up_lo);
  v["in_hi"] = format_double(up_hi);
  const auto ck = s.spice->driver(s.clock_port);
  v["ck_p"] = ck.p;
  v["ck_n"] = ck.n;
  v["includes"] = s.spice->includes();
  v["biases"] = s.spice->biases(s.vbn_v);
  v["inputs"] = input_sources(s, tper_s, up_lo, up_hi);
  v["instances"] = s.spice->instances();
  v["wires"] = s.spice->wire_elements();
  v["loads"] = s.spice->output_loads(s.cout_f);
  v["ic"] = initial_state(s, up_lo, up_hi);
  v["tstep"] = format_double(s.max_step_s);
  v["tstop"] = format_double((ncyc + 0.5) * tper_s);

  std::string meas;
  for (size_t j = 0; j < s.outputs.size(); ++j) {
    const auto n = s.spice->load(s.outputs[j], {"", s.outputs[j]});
    meas += deck::render_file(decks + "/design_sample.control",
                              {{"tag", fmt::format("o{}", j)}, {"net", s.outputs[j]}, {"p", n.p}, {"n", n.n},
                               {"ncyc", std::to_string(ncyc)}, {"tper", format_double(tper_s)},
                               {"tsample", format_double(tsample)}});
  }
  const auto regs = s.spice->registers();
  for (size_t i = 0; i < regs.size(); ++i)
    meas += deck::render_file(decks + "/design_c2q.control",
                              {{"inst", regs[i].inst}, {"tag", fmt::format("r{}", i)}, {"ck_p", regs[i].ck.p},
                               {"ck_n", regs[i].ck.n}, {"q_p", regs[i].q.p}, {"q_n", regs[i].q.n},
                               {"ncyc", std::to_string(ncyc)}, {"tper", format_double(tper_s)},
                               {"tsample", format_double(tsample)}});
  if (probe) {
    const auto c = probe->start.inst.empty() ? ck : s.spice->load(s.clock_port, probe->start);
    const auto d = s.spice->load(probe->end_net, probe->end);
    meas += deck::render_file(decks + "/design_path.control",
                              {{"ck_p", c.p}, {"ck_n", c.n}, {"d_p", d.p}, {"d_n", d.n}, {"ncyc", std::to_string(ncyc)},
                               {"tper", format_double(tper_s)}, {"tsample", format_double(tsample)}});
  }
  meas += deck::render_file(decks + "/design_power.control",
                            {{"t0", format_double(0.5 * tper_s)}, {"t1", format_double((ncyc + 0.5) * tper_s)},
                             {"vdd", format_double(vdd)}});
  v["measures"] = meas;
  return deck::render_file(decks + "/design.sp", v);
}

SpiceRun run_design_spice(spice::Engine& eng, const DesignSpiceSetup& s, double tper_s,
                          const std::optional<PathProbe>& probe) {
  const int ncyc = s.stim.cycles;
  SpiceRun r;
  r.tper_s = tper_s;
  r.deck_name = fmt::format("design_{}_{}_{:.3f}ps", s.netlist->top, s.corner.name, tper_s * 1e12);
  const auto values = eng.measure(design_deck(s, tper_s, probe), r.deck_name);
  const std::string where = fmt::format("{}/design.sp [{}]", deck::decks_dir(), r.deck_name);
  const auto regs = s.spice->registers();
  auto get = [&](const std::string& key) {
    auto it = values.find(key);
    if (it == values.end()) throw Error(3021, fmt::format("{}: ngspice printed no {}", where, key));
    return it->second;
  };
  for (int k = 0; k < ncyc; ++k) {
    std::vector<double> row;
    for (size_t j = 0; j < s.outputs.size(); ++j) row.push_back(get(fmt::format("ebc_o{}_c{}", j, k)));
    r.samples.push_back(row);
    if (probe) {
      auto it = values.find(fmt::format("ebc_path_c{}", k));
      if (it != values.end()) r.path.push_back({k, it->second, get(fmt::format("ebc_rise_c{}", k)) > 0.5});
    }
  }
  for (size_t i = 0; i < regs.size(); ++i)
    for (int k = 0; k < ncyc; ++k) {
      auto it = values.find(fmt::format("ebc_c2q_r{}_c{}", i, k));
      if (it != values.end())
        r.c2q.push_back({regs[i].inst, k, it->second, get(fmt::format("ebc_c2qr_r{}_c{}", i, k)) > 0.5});
    }
  r.power_w = get("ebc_power_w");
  return r;
}

}  // namespace ebcml::design
