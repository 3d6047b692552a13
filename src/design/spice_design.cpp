#include "design/spice_design.h"

#include <cmath>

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

namespace {

double sample_offset_s(const DesignSpiceSetup& s) { return s.tck_s / 0.6 / 2; }  // the capturing clock starts to move

// The deck's netlist, sources and transient at period tper_s: everything but the measures.
deck::Vars netlist_vars(const DesignSpiceSetup& s, double tper_s) {
  const double vdd = s.corner.vdd_v;
  const double up_hi = vdd, up_lo = vdd - s.vswing_v / 2;
  const double ck_hi = up_hi - s.level_shift_v, ck_lo = up_lo - s.level_shift_v;
  const int ncyc = s.stim.cycles;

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
  return v;
}

// Every output sampled before every capturing edge (design_sample.control).
std::string sample_measures(const DesignSpiceSetup& s, double tper_s) {
  std::string meas;
  for (size_t j = 0; j < s.outputs.size(); ++j) {
    const auto n = s.spice->load(s.outputs[j], {"", s.outputs[j]});
    meas += deck::render_file(deck::decks_dir() + "/design_sample.control",
                              {{"tag", fmt::format("o{}", j)}, {"net", s.outputs[j]}, {"p", n.p}, {"n", n.n},
                               {"ncyc", std::to_string(s.stim.cycles)}, {"tper", format_double(tper_s)},
                               {"tsample", format_double(sample_offset_s(s))}});
  }
  return meas;
}

// The nets whose activity the check run measures: every net but the clock's, by name.
std::vector<NetWire> activity_nets(const DesignSpiceSetup& s) {
  std::vector<NetWire> v;
  for (auto& w : s.spice->wires())
    if (w.net != s.clock_port) v.push_back(w);
  return v;
}

// The value `key` a design run printed; Error naming the deck when it printed none.
double printed(const std::map<std::string, double>& values, const std::string& key, const std::string& where) {
  auto it = values.find(key);
  if (it == values.end()) throw Error(3021, fmt::format("{}: ngspice printed no {}", where, key));
  return it->second;
}

std::vector<std::vector<double>> read_samples(const DesignSpiceSetup& s, const std::map<std::string, double>& values,
                                              const std::string& where) {
  std::vector<std::vector<double>> rows;
  for (int k = 0; k < s.stim.cycles; ++k) {
    std::vector<double> row;
    for (size_t j = 0; j < s.outputs.size(); ++j) row.push_back(printed(values, fmt::format("ebc_o{}_c{}", j, k), where));
    rows.push_back(row);
  }
  return rows;
}

}  // namespace

std::string design_deck(const DesignSpiceSetup& s, double tper_s, const std::optional<PathProbe>& probe) {
  const int ncyc = s.stim.cycles;
  const std::string decks = deck::decks_dir();
  deck::Vars v = netlist_vars(s, tper_s);
  const double tsample = sample_offset_s(s);

  std::string meas = sample_measures(s, tper_s);
  const auto regs = s.spice->registers();
  for (size_t i = 0; i < regs.size(); ++i)
    meas += deck::render_file(decks + "/design_c2q.control",
                              {{"inst", regs[i].inst}, {"tag", fmt::format("r{}", i)}, {"ck_p", regs[i].ck.p},
                               {"ck_n", regs[i].ck.n}, {"q_p", regs[i].q.p}, {"q_n", regs[i].q.n},
                               {"ncyc", std::to_string(ncyc)}, {"tper", format_double(tper_s)},
                               {"tsample", format_double(tsample)}});
  const std::string t0 = format_double(0.5 * tper_s), t1 = format_double((ncyc + 0.5) * tper_s);
  if (probe) {
    const auto ck = s.spice->driver(s.clock_port);
    const auto c = probe->start.inst.empty() ? ck : s.spice->load(s.clock_port, probe->start);
    const auto d = s.spice->load(probe->end_net, probe->end);
    meas += deck::render_file(decks + "/design_path.control",
                              {{"ck_p", c.p}, {"ck_n", c.n}, {"d_p", d.p}, {"d_n", d.n}, {"ncyc", std::to_string(ncyc)},
                               {"tper", format_double(tper_s)}, {"tsample", format_double(tsample)}});
    const auto nets = activity_nets(s);
    for (size_t i = 0; i < nets.size(); ++i) {
      const auto d = s.spice->driver(nets[i].net);
      meas += deck::render_file(decks + "/design_activity.control", {{"net", nets[i].net}, {"tag", fmt::format("a{}", i)},
                                                                      {"p", d.p}, {"n", d.n}, {"t0", t0}, {"t1", t1}});
    }
  }
  meas += deck::render_file(decks + "/design_power.control", {{"t0", t0}, {"t1", t1}, {"vdd", format_double(s.corner.vdd_v)}});
  v["measures"] = meas;
  return deck::render_file(decks + "/design.sp", v);
}

std::string static_deck(const DesignSpiceSetup& s, double tper_s, double window_s) {
  deck::Vars v = netlist_vars(s, tper_s);
  v["measures"] = sample_measures(s, tper_s) +
                  deck::render_file(deck::decks_dir() + "/design_static.control",
                                    {{"tper", format_double(tper_s)}, {"nhalf", std::to_string(2 * s.stim.cycles)}, {"twin", format_double(window_s)},
                                     {"tsample", format_double(sample_offset_s(s))},
                                     {"vdd", format_double(s.corner.vdd_v)}});
  return deck::render_file(deck::decks_dir() + "/design.sp", v);
}

double StaticRun::static_w() const {
  double sum = 0;
  for (double p : half_w) sum += p;
  return half_w.empty() ? 0.0 : sum / static_cast<double>(half_w.size());
}

double StaticRun::worst_drift_w() const {
  double w = 0;
  for (double d : drift_w)
    if (std::fabs(d) > std::fabs(w)) w = d;
  return w;
}

StaticRun run_static_spice(spice::Engine& eng, const DesignSpiceSetup& s, double tper_s, double window_s) {
  StaticRun r;
  r.tper_s = tper_s;
  r.deck_name = fmt::format("design_static_{}_{}_{:.3f}ps", s.netlist->top, s.corner.name, tper_s * 1e12);
  const auto values = eng.measure(static_deck(s, tper_s, window_s), r.deck_name);
  const std::string where = fmt::format("{}/design.sp [{}]", deck::decks_dir(), r.deck_name);
  auto get = [&](const std::string& key) { return printed(values, key, where); };
  r.samples = read_samples(s, values, where);
  for (int h = 0; h < 2 * s.stim.cycles; ++h) {
    r.half_w.push_back(get(fmt::format("ebc_static_h{}", h)));
    r.drift_w.push_back(get(fmt::format("ebc_drift_h{}", h)));
  }
  return r;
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
  auto get = [&](const std::string& key) { return printed(values, key, where); };
  r.samples = read_samples(s, values, where);
  for (int k = 0; k < ncyc; ++k) {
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
  if (probe) {
    const auto nets = activity_nets(s);
    for (size_t i = 0; i < nets.size(); ++i)
      // the count comes as a mean times a length: a whole number up to rounding
      r.activity[nets[i].net] = {std::round(get(fmt::format("ebc_toggles_a{}", i))), get(fmt::format("ebc_duty_a{}", i))};
  }
  return r;
}

}  // namespace ebcml::design
