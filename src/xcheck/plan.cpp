#include "xcheck/plan.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>

#include <fmt/format.h>

#include "char/logic_function.h"
#include "defaults.h"
#include "liberty/reader.h"
#include "util/error.h"
#include "util/median.h"
#include "util/number_check.h"
#include "util/text.h"
#include "xcheck/tolerance.h"

namespace ebcml::xcheck {

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();
using Table = liberty::Table;

// What every rule below needs: the library, the plan it adds to and the cell under way.
struct Builder {
  const liberty::LibertyFile& lib;
  Plan& plan;
  std::set<std::string> keys;
  size_t bench = 0;

  const Bench& b() const { return plan.benches[bench]; }
  const std::string& cell() const { return b().cell->name; }

  std::string probe(Probe p) {
    p.bench = bench;
    auto k = p.key();
    if (keys.insert(k).second) plan.probes.push_back(std::move(p));
    return k;
  }
  void entry(const std::string& type, const std::string& where, double library, std::vector<std::string> probes,
             std::function<double(const Results&)> check, std::function<double(const Results&)> beside = {}) {
    plan.entries.push_back({type, cell(), where, library, std::move(probes), std::move(check), std::move(beside)});
  }
};

std::string state_text(const std::map<std::string, int>& s) {
  std::string t;
  for (auto& [k, v] : s) t += fmt::format("{}{}={}", t.empty() ? "" : ",", k, v);
  return t;
}

std::map<std::string, bool> as_bool(const std::map<std::string, int>& s) {
  std::map<std::string, bool> m;
  for (auto& [k, v] : s) m[k] = v != 0;
  return m;
}

double ps(double s) { return s * 1e12; }
double ff(double f) { return f * 1e15; }

// The states of the other inputs in which `related` reaches `output` (book-keeping of
// sensitisation from the library's own function), with the sense there; a latch's transparent D->Q:
// its enable held open.
std::vector<chr::SensitisingState> sensitising(const Builder& bd, const std::string& related, const std::string& output,
                                               const std::string& where) {
  const auto& c = *bd.b().cell;
  const auto& pin = bd.lib.pin(bd.cell(), output);
  const std::string fn = pin.attr("function").value_or("");
  if (fn == "IQ" || fn == "IQN") {
    const auto& seq = bd.lib.cell(bd.cell());
    for (auto* g : seq.children("latch"))
      if (auto en = g->attr("enable")) return {{{{trim(*en), true}}, fn == "IQ" ? 1 : -1}};
    throw Error(4010, fmt::format("{}: {}: a combinational arc to a stored output without a latch enable", bd.lib.path(),
                                  where));
  }
  chr::LogicFunction f(fn, fmt::format("{} cell {} pin {}", bd.lib.path(), bd.cell(), output));
  std::vector<std::string> others;
  for (auto& p : c.inputs)
    if (p != related) others.push_back(p);
  auto out = chr::sensitising_states(f, related, others);
  if (out.empty()) throw Error(4011, fmt::format("{}: {}: {} never reaches {}", bd.lib.path(), where, related, output));
  return out;
}

std::map<std::string, int> as_int(const std::map<std::string, bool>& s) {
  std::map<std::string, int> m;
  for (auto& [k, v] : s) m[k] = v ? 1 : 0;
  return m;
}

// The largest `field` of the edges, over the states, whose output went in direction dir (each state
// must show one); NaN when a state shows none.
double worst_edge(const Results& r, const std::vector<std::vector<std::string>>& per_state, int dir,
                  double Edge::*field) {
  double worst = -std::numeric_limits<double>::infinity();
  for (auto& keys : per_state) {
    bool found = false;
    for (auto& k : keys) {
      const auto& e = r.at(k).edge;
      if (e.out_dir != dir) continue;
      worst = std::max(worst, e.*field);
      found = true;
    }
    if (!found) return kNaN;
  }
  return worst;
}

const Table* table_of(const liberty::RefTiming& t, const std::string& name) {
  auto it = t.tables.find(name);
  return it == t.tables.end() ? nullptr : &it->second.table;
}

std::string point_text(const Table& t, size_t i, size_t j, bool load) {
  if (t.index_2.empty()) return fmt::format("[{}] ({:.6g} ps)", i, ps(t.index_1[i]));
  return fmt::format("[{}][{}] ({:.6g} ps, {:.6g} {})", i, j, ps(t.index_1[i]), load ? ff(t.index_2[j]) : ps(t.index_2[j]),
                     load ? "fF" : "ps");
}

// Internal power tables of a pin, read from the group (the reader converts timing tables only):
// values in J (the library's energy unit: capacitive_load_unit x voltage_unit^2).
struct PowerTables {
  std::optional<Table> rise, fall;
};
PowerTables power_tables(const Builder& bd, const std::string& output, const std::string& related,
                         const std::string& when) {
  PowerTables p;
  const double j_per_unit = bd.lib.cap_unit_f();  // x (1 V)^2: the libraries' voltage_unit is 1V
  for (auto* g : bd.lib.pin(bd.cell(), output).children("internal_power")) {
    if (g->attr("related_pin").value_or("") != related || g->attr("when").value_or("") != when) continue;
    for (auto& t : g->groups) {
      const std::string where = fmt::format("{}:{}", bd.lib.path(), t->line);
      Table tab;
      auto i1 = t->complex_attr("index_1"), i2 = t->complex_attr("index_2"), v = t->complex_attr("values");
      if (!i1 || !i2 || !v) throw Error(4012, fmt::format("{}: power table without index_1, index_2 or values", where));
      for (double x : liberty::number_list(i1->at(0), where)) tab.index_1.push_back(x * bd.lib.time_unit_s());
      for (double x : liberty::number_list(i2->at(0), where)) tab.index_2.push_back(x * bd.lib.cap_unit_f());
      for (auto& row : *v) {
        tab.values.emplace_back();
        for (double x : liberty::number_list(row, where)) tab.values.back().push_back(x * j_per_unit);
      }
      (t->type == "rise_power" ? p.rise : p.fall) = tab;
    }
  }
  return p;
}

double sense_value(const std::string& s) {
  if (s == "positive_unate") return 1;
  if (s == "negative_unate") return -1;
  return 0;  // non_unate
}

// cell_rise/cell_fall, the transitions, timing_sense and internal_power of a combinational arc.
void add_combinational(Builder& bd, const std::string& output, const liberty::RefTiming& t) {
  const std::string arc = fmt::format("{} {} combinational{}", output, t.related_pin, t.when.empty() ? "" : " when " + t.when);
  std::vector<std::map<std::string, int>> states;
  if (!t.when.empty()) states = {when_state(t.when, arc)};
  else
    for (auto& st : sensitising(bd, t.related_pin, output, arc)) states.push_back(as_int(st.state));
  auto edges_at = [&](double tin, double cl) {
    std::vector<std::vector<std::string>> per_state;
    for (auto& s : states) {
      per_state.emplace_back();
      for (bool rise : {true, false}) {
        Probe p;
        p.kind = Probe::Kind::arc;
        p.related = t.related_pin;
        p.output = output;
        p.state = s;
        p.rise = rise;
        p.pt = {tin, cl};
        per_state.back().push_back(bd.probe(p));
      }
    }
    return per_state;
  };
  auto flat = [](const std::vector<std::vector<std::string>>& v) {
    std::vector<std::string> f;
    for (auto& x : v) f.insert(f.end(), x.begin(), x.end());
    return f;
  };
  struct Field {
    const char* table;
    const char* type;
    int dir;
    double Edge::*field;
  };
  for (const Field& fd : {Field{"cell_rise", "delay", +1, &Edge::delay_s}, Field{"cell_fall", "delay", -1, &Edge::delay_s},
                          Field{"rise_transition", "transition", +1, &Edge::transition_s},
                          Field{"fall_transition", "transition", -1, &Edge::transition_s}}) {
    const Table* tab = table_of(t, fd.table);
    if (!tab) continue;
    for (auto [i, j] : check_points(*tab)) {
        auto per_state = edges_at(tab->index_1[i], tab->index_2[j]);
        bd.entry(fd.type, fmt::format("{}: {}{}", arc, fd.table, point_text(*tab, i, j, true)), tab->values[i][j],
                 flat(per_state), [per_state, fd](const Results& r) { return worst_edge(r, per_state, fd.dir, fd.field); });
      }
  }
  // timing_sense: the direction the output takes when the related pin rises, in every state.
  if (const Table* tab = table_of(t, "cell_rise")) {
    const size_t i = tab->index_1.size() / 2, j = tab->index_2.size() / 2;
    auto per_state = edges_at(tab->index_1[i], tab->index_2[j]);
    bd.entry("timing_sense", fmt::format("{}: timing_sense {} (run at {})", arc, t.timing_sense, point_text(*tab, i, j, true)),
             sense_value(t.timing_sense), flat(per_state), [per_state](const Results& r) {
               std::set<int> dirs;
               for (auto& keys : per_state) dirs.insert(r.at(keys[0]).edge.out_dir);  // keys[0]: the input rises
               return dirs.size() == 1 && *dirs.begin() != 0 ? static_cast<double>(*dirs.begin()) : kNaN;
             });
  }
  auto pw = power_tables(bd, output, t.related_pin, t.when);
  for (auto [tab, name, dir] : {std::tuple{&pw.rise, "rise_power", +1}, std::tuple{&pw.fall, "fall_power", -1}}) {
    if (!*tab) continue;
    for (auto [i, j] : check_points(**tab)) {
        auto per_state = edges_at((*tab)->index_1[i], (*tab)->index_2[j]);
        bd.entry("internal_power",
                 fmt::format("{} {}{}: {}{}", output, t.related_pin, t.when.empty() ? "" : " when " + t.when, name,
                             point_text(**tab, i, j, true)),
                 (*tab)->values[i][j], flat(per_state),
                 [per_state, dir = dir](const Results& r) { return worst_edge(r, per_state, dir, &Edge::energy_j); });
      }
  }
}

// CK->Q of a latch or flip-flop: both output edges, their transitions, the sense, internal power.
void add_clock_to_q(Builder& bd, const std::string& output, const liberty::RefTiming& t) {
  const std::string arc = fmt::format("{} {} {}", output, t.related_pin, t.timing_type);
  auto probe_at = [&](double tin, double cl, int q_new) {
    Probe p;
    p.kind = Probe::Kind::clock_to_q;
    p.output = output;
    p.related = t.related_pin;
    p.rise = q_new != 0;
    p.pt = {tin, cl};
    return bd.probe(p);
  };
  auto edge_field = [](std::string k, int dir, double Edge::*field) {
    return [k, dir, field](const Results& r) {
      const auto& e = r.at(k).edge;
      return e.out_dir == dir ? e.*field : kNaN;
    };
  };
  struct Field {
    const char* table;
    const char* type;
    int dir;
    double Edge::*field;
  };
  for (const Field& fd : {Field{"cell_rise", "clock_to_q", +1, &Edge::delay_s},
                          Field{"cell_fall", "clock_to_q", -1, &Edge::delay_s},
                          Field{"rise_transition", "transition", +1, &Edge::transition_s},
                          Field{"fall_transition", "transition", -1, &Edge::transition_s}}) {
    const Table* tab = table_of(t, fd.table);
    if (!tab) continue;
    for (auto [i, j] : check_points(*tab)) {
        auto k = probe_at(tab->index_1[i], tab->index_2[j], fd.dir > 0);
        bd.entry(fd.type, fmt::format("{}: {}{}", arc, fd.table, point_text(*tab, i, j, true)), tab->values[i][j], {k},
                 edge_field(k, fd.dir, fd.field));
      }
  }
  if (const Table* tab = table_of(t, "cell_rise")) {
    const double tin = tab->index_1[tab->index_1.size() / 2], cl = tab->index_2[tab->index_2.size() / 2];
    auto k1 = probe_at(tin, cl, 1), k0 = probe_at(tin, cl, 0);
    // non_unate: the output follows the data through the clock edge, rising or falling
    bd.entry("timing_sense", fmt::format("{}: timing_sense {}", arc, t.timing_sense), sense_value(t.timing_sense), {k1, k0},
             [k1, k0](const Results& r) {
               int up = r.at(k1).edge.out_dir, down = r.at(k0).edge.out_dir;
               if (up == 1 && down == -1) return 0.0;
               return up == down && up != 0 ? static_cast<double>(up) : kNaN;
             });
  }
  auto pw = power_tables(bd, output, t.related_pin, "");
  for (auto [tab, name, dir] : {std::tuple{&pw.rise, "rise_power", +1}, std::tuple{&pw.fall, "fall_power", -1}}) {
    if (!*tab) continue;
    for (auto [i, j] : check_points(**tab)) {
        auto k = probe_at((*tab)->index_1[i], (*tab)->index_2[j], dir > 0);
        bd.entry("internal_power", fmt::format("{} {}: {}{}", output, t.related_pin, name, point_text(**tab, i, j, true)),
                 (*tab)->values[i][j], {k}, edge_field(k, dir, &Edge::energy_j));
      }
  }
}

// setup_*/hold_* of a data pin: the pushout value against the table, the pass-fail one beside it.
void add_constraint(Builder& bd, const std::string& pin, const liberty::RefTiming& t) {
  const bool setup = t.timing_type.rfind("setup", 0) == 0;
  for (auto [name, rise] : {std::pair{"rise_constraint", true}, std::pair{"fall_constraint", false}}) {
    const Table* tab = table_of(t, name);
    if (!tab) continue;
    for (auto [i, j] : check_points(*tab)) {
        Probe p;
        p.kind = Probe::Kind::constraint;
        p.pin = pin;
        p.related = t.related_pin;
        p.setup = setup;
        p.rise = rise;
        p.pt.tin_s = tab->index_1[i];
        p.t_data_s = tab->index_2[j];
        auto k = bd.probe(p);
        bd.entry(setup ? "setup" : "hold",
                 fmt::format("{} {} {}: {}{}", pin, t.related_pin, t.timing_type, name, point_text(*tab, i, j, false)),
                 tab->values[i][j], {k}, [k](const Results& r) { return r.at(k).constraint.pushout_s; },
                 [k](const Results& r) { return r.at(k).constraint.passfail_s; });
      }
  }
}

// min_pulse_width of a clock pin: rise_constraint the high pulse, fall_constraint the low one.
void add_pulse_width(Builder& bd, const std::string& pin, const liberty::RefTiming& t) {
  for (auto [name, high] : {std::pair{"rise_constraint", true}, std::pair{"fall_constraint", false}}) {
    const Table* tab = table_of(t, name);
    if (!tab) continue;
    for (size_t i : check_positions(tab->index_1.size())) {
      Probe p;
      p.kind = Probe::Kind::pulse_width;
      p.pin = pin;
      p.rise = high;
      p.pt.tin_s = tab->index_1[i];
      auto k = bd.probe(p);
      bd.entry("min_pulse_width", fmt::format("{} min_pulse_width: {}{}", pin, name, point_text(*tab, i, 0, false)),
               tab->values[0][i], {k}, [k](const Results& r) { return r.at(k).value; });
    }
  }
}

double attr_number(const liberty::Group& g, const std::string& name, const std::string& where,
                   const defaults::Magnitude& m = defaults::kLibertyValue) {
  auto v = g.attr(name);
  if (!v) throw Error(4013, fmt::format("{}: no {}", where, name));
  auto x = parse_number(*v);
  if (!x) throw Error(4014, fmt::format("{}: {} '{}' is not a number", where, name, *v));
  check_number(*x, *v, m, fmt::format("{}: {}", where, name));
  return *x;
}

// The delay (or constraint) arcs of the cell that involve `pin`, and the tops of the transition
// indices they were characterised at for it.
std::vector<double> transition_tops(const Builder& bd, const std::string& pin) {
  std::vector<double> tops;
  for (auto* p : bd.lib.cell(bd.cell()).children("pin"))
    for (auto& t : bd.lib.timings(bd.cell(), p->args.at(0)))
      for (auto& [name, rt] : t.tables) {
        if (t.related_pin == pin || (p->args.at(0) == pin && rt.variable_1 == "input_net_transition"))
          tops.push_back(rt.table.index_1.back());
        if (p->args.at(0) == pin && rt.variable_2 == "constrained_pin_transition") tops.push_back(rt.table.index_2.back());
      }
  return tops;
}

void add_max_capacitance(Builder& bd, const liberty::Group& pin, const std::string& where);

// Pin capacitances, the pins' limits (against the index ranges; an output's max_capacitance also
// against the output transition the check's own run gives there).
void add_pins(Builder& bd, const std::vector<ArcPoint>& cap_grid) {
  for (auto* p : bd.lib.cell(bd.cell()).children("pin")) {
    const std::string pin = p->args.at(0);
    const std::string where = fmt::format("{}:{}", bd.lib.path(), p->line);
    const bool input = p->attr("direction").value_or("") == "input";
    if (input) {
      // The library writes the median over its grid (header "Pin capacitance"): the capacitance
      // moves by up to x1.5 over it, so the check takes the median of its own runs on the same grid.
      std::map<bool, std::vector<std::string>> k;
      for (bool rise : {true, false})
        for (auto& pt : cap_grid) {
          Probe pr;
          pr.kind = Probe::Kind::pin_cap;
          pr.pin = pin;
          pr.rise = rise;
          pr.pt = pt;
          k[rise].push_back(bd.probe(pr));
        }
      auto med = [](const Results& r, const std::vector<std::string>& keys) {
        std::vector<double> v;
        for (auto& x : keys) v.push_back(r.at(x).value);
        return median(v);
      };
      const double unit = bd.lib.cap_unit_f();
      auto both = k[true];
      both.insert(both.end(), k[false].begin(), k[false].end());
      for (auto [name, sel] : {std::pair{"rise_capacitance", 1}, std::pair{"fall_capacitance", 0}, std::pair{"capacitance", 2}}) {
        if (!p->attr(name)) continue;
        bd.entry("capacitance", fmt::format("{}: {} (the median over {} points)", pin, name, cap_grid.size()),
                 attr_number(*p, name, where) * unit, sel == 1 ? k[true] : sel == 0 ? k[false] : both,
                 [kr = k[true], kf = k[false], med, sel = sel](const Results& r) {
                   double cr = med(r, kr), cf = med(r, kf);
                   return sel == 1 ? cr : sel == 0 ? cf : 0.5 * (cr + cf);
                 });
      }
    }
    const auto tops = transition_tops(bd, pin);
    if (auto mt = p->attr("max_transition")) {
      const double expect = tops.empty() ? kNaN : *std::min_element(tops.begin(), tops.end());
      bd.entry("max_transition", fmt::format("{}: max_transition (the top of its arcs' transition index)", pin),
               attr_number(*p, "max_transition", where) * bd.lib.time_unit_s(), {}, [expect](const Results&) { return expect; });
    }
    if (!input && p->attr("max_capacitance")) add_max_capacitance(bd, *p, where);
  }
}

// An output's max_capacitance: the top of its load index, unless the check's own run shows the output
// transition above max_transition there (at the top input transition), where it must be lowered to
// a load at which the run gives max_transition.
void add_max_capacitance(Builder& bd, const liberty::Group& pin, const std::string& where) {
  const std::string out = pin.args.at(0);
  const auto timings = bd.lib.timings(bd.cell(), out);
  const liberty::RefTiming* arc = nullptr;
  double load_top = std::numeric_limits<double>::infinity(), tin_top = 0;
  for (auto& t : timings)
    if (auto* tab = table_of(t, "rise_transition")) {
      if (!arc) arc = &t;
      load_top = std::min(load_top, tab->index_2.back());
      tin_top = std::max(tin_top, tab->index_1.back());
    }
  if (!arc) throw Error(4015, fmt::format("{}: output {} has max_capacitance but no transition table", where, out));
  const double lib_cap = attr_number(pin, "max_capacitance", where) * bd.lib.cap_unit_f();
  const double max_tr = attr_number(pin, "max_transition", where) * bd.lib.time_unit_s();
  auto probes_at = [&](double cl) {
    std::vector<std::string> k;
    for (bool rise : {true, false}) {
      Probe p;
      p.output = out;
      p.related = arc->related_pin;
      p.rise = rise;
      p.pt = {tin_top, cl};
      if (arc->timing_type == "combinational") {
        p.kind = Probe::Kind::arc;
        p.state = arc->when.empty() ? as_int(sensitising(bd, arc->related_pin, out, where).front().state)
                                    : when_state(arc->when, where);
      } else {
        p.kind = Probe::Kind::clock_to_q;
      }
      k.push_back(bd.probe(p));
    }
    return k;
  };
  auto top = probes_at(load_top);
  auto lowered = lib_cap < load_top ? probes_at(lib_cap) : std::vector<std::string>{};
  auto all = top;
  all.insert(all.end(), lowered.begin(), lowered.end());
  const auto& tol = tolerance("transition");
  bd.entry("max_capacitance",
           fmt::format("{}: max_capacitance (the load top {:.6g} fF unless the transition at {:.6g} ps exceeds max_transition)", out,
                       ff(load_top), ps(tin_top)),
           lib_cap, all, [=](const Results& r) {
             auto tr = [&](const std::vector<std::string>& k) {
               return std::max(r.at(k[0]).edge.transition_s, r.at(k[1]).edge.transition_s);
             };
             if (tr(top) <= max_tr || !mismatch(tol, max_tr, tr(top))) return load_top;
             if (lowered.empty()) return kNaN;
             return mismatch(tol, max_tr, tr(lowered)) ? kNaN : lib_cap;
           });
}

double power_unit_w(const liberty::LibertyFile& lib) {
  const std::string u = lib.library().attr("leakage_power_unit").value_or("");
  static const std::map<std::string, double> units = {{"1pW", 1e-12}, {"1nW", 1e-9}, {"1uW", 1e-6}, {"1mW", 1e-3}, {"1W", 1}};
  auto it = units.find(u);
  if (it == units.end()) throw Error(4016, fmt::format("{}: leakage_power_unit '{}' is none of 1pW..1W", lib.path(), u));
  return it->second;
}

// The .op probes of one state of the pins: a latch's or flip-flop's stored value both ways (the
// library writes the mean), or the one value a transparent latch can hold.
std::vector<std::string> op_probes(Builder& bd, std::map<std::string, int> state) {
  const auto& c = *bd.b().cell;
  for (auto& p : c.inputs) state.emplace(p, 0);
  std::vector<int> stored = {-1};
  if (!c.sequential.empty()) {
    stored = {0, 1};
    for (auto* g : bd.lib.cell(bd.cell()).children("latch")) {
      chr::LogicFunction en(g->attr("enable").value_or(""), bd.lib.path() + " latch enable");
      chr::LogicFunction d(g->attr("data_in").value_or(""), bd.lib.path() + " latch data_in");
      if (en.eval(as_bool(state))) stored = {d.eval(as_bool(state)) ? 1 : 0};
    }
  }
  std::vector<std::string> k;
  for (int q : stored) {
    Probe p;
    p.kind = Probe::Kind::op;
    p.state = state;
    if (q >= 0) p.state["IQ"] = q;
    k.push_back(bd.probe(p));
  }
  return k;
}

// The state in which the cell's first input drives its output, at 1: a combinational cell's other
// inputs in the first state that lets it through with positive sense (else any), a latch open, a
// flip-flop's master open (its clock at 0).
std::map<std::string, int> driving_state(const Builder& bd) {
  const auto& c = *bd.b().cell;
  const std::string first = c.inputs.front();
  std::map<std::string, int> s;
  if (c.sequential == "latch") s = {{c.clock, 1}};
  else if (c.sequential == "ff") s = {{c.clock, 0}};
  else {
    const auto states = sensitising(bd, first, c.outputs.begin()->first, "Iss");
    auto pos = std::find_if(states.begin(), states.end(), [](auto& st) { return st.sense > 0; });
    s = as_int((pos == states.end() ? states.front() : *pos).state);
  }
  s[first] = 1;
  return s;
}

double mean_power(const Results& r, const std::vector<std::string>& k) {
  double s = 0;
  for (auto& x : k) s += r.at(x).op.power_w;
  return s / static_cast<double>(k.size());
}

// leakage_power per state, cell_leakage_power (their mean), and the Iss and Vswing the cell states.
void add_static(Builder& bd) {
  const auto& g = bd.lib.cell(bd.cell());
  const std::string where = fmt::format("{}:{}", bd.lib.path(), g.line);
  const double unit = power_unit_w(bd.lib);
  std::vector<std::string> all;
  for (auto* lp : g.children("leakage_power")) {
    const std::string when = lp->attr("when").value_or("");
    auto k = op_probes(bd, when.empty() ? std::map<std::string, int>{} : when_state(when, where));
    all.insert(all.end(), k.begin(), k.end());
    bd.entry("leakage_power", fmt::format("leakage_power when {}", when.empty() ? "(any)" : when),
             attr_number(*lp, "value", where, defaults::kLibertyPower) * unit, k, [k](const Results& r) { return mean_power(r, k); });
  }
  if (g.attr("cell_leakage_power")) {
    if (all.empty()) all = op_probes(bd, {});
    bd.entry("cell_leakage_power", "cell_leakage_power (the mean over the states)",
             attr_number(g, "cell_leakage_power", where, defaults::kLibertyPower) * unit, all, [all](const Results& r) {
               return mean_power(r, all);
             });
  }
  // The tail current depends on the branch it flows in (its drain voltage): read it where the cell's
  // first input drives the output, at 1.
  auto k = op_probes(bd, driving_state(bd));
  bd.entry("bias", fmt::format("Iss (A, stated in the cell's comment with VBN = {} V)", bd.b().vbn_v), bd.b().iss_a, {k[0]},
           [k](const Results& r) { return r.at(k[0]).op.iss_a; });
}

// The grid the pin capacitances are run on: the input transitions of the cell's first delay table
// at its first, middle and last load.
std::vector<ArcPoint> cap_grid(const Builder& bd) {
  for (auto* p : bd.lib.cell(bd.cell()).children("pin"))
    for (auto& t : bd.lib.timings(bd.cell(), p->args.at(0)))
      if (auto* tab = table_of(t, "cell_rise")) {
        std::set<double> loads = {tab->index_2.front(), tab->index_2[tab->index_2.size() / 2], tab->index_2.back()};
        std::vector<ArcPoint> g;
        for (double tin : tab->index_1)
          for (double cl : loads) g.push_back({tin, cl});
        return g;
      }
  throw Error(4017, fmt::format("{}: cell {} has no delay table", bd.lib.path(), bd.cell()));
}

void add_cell(Builder& bd) {
  for (auto* p : bd.lib.cell(bd.cell()).children("pin")) {
    const std::string pin = p->args.at(0);
    for (auto& t : bd.lib.timings(bd.cell(), pin)) {
      const auto& tt = t.timing_type;
      if (tt == "combinational") add_combinational(bd, pin, t);
      else if (tt == "rising_edge" || tt == "falling_edge") add_clock_to_q(bd, pin, t);
      else if (tt.rfind("setup_", 0) == 0 || tt.rfind("hold_", 0) == 0) add_constraint(bd, pin, t);
      else if (tt == "min_pulse_width") add_pulse_width(bd, pin, t);
      else
        throw Error(4018, fmt::format("{}: cell {} pin {}: timing_type {} is not one the check knows", bd.lib.path(),
                                      bd.cell(), pin, tt));
    }
  }
  add_pins(bd, cap_grid(bd));
  add_static(bd);
}

// default_max_transition / default_max_capacitance: the smallest of the pins' limits.
void add_defaults(Builder& bd) {
  const auto& root = bd.lib.library();
  for (auto [name, attr, type, unit] :
       {std::tuple{"default_max_transition", "max_transition", "max_transition", bd.lib.time_unit_s()},
        std::tuple{"default_max_capacitance", "max_capacitance", "max_capacitance", bd.lib.cap_unit_f()}}) {
    if (!root.attr(name)) continue;
    double smallest = kNaN;
    for (auto* c : root.children("cell"))
      for (auto* p : c->children("pin"))
        if (p->attr(attr)) {
          double v = attr_number(*p, attr, bd.lib.path()) * unit;
          smallest = std::isnan(smallest) ? v : std::min(smallest, v);
        }
    bd.plan.entries.push_back({type, "(library)", fmt::format("{} (the smallest pin {})", name, attr),
                               attr_number(root, name, bd.lib.path()) * unit, {},
                               [smallest](const Results&) { return smallest; }, {}});
  }
}

}  // namespace

std::string Probe::key() const {
  static const char* kinds[] = {"arc", "clock_to_q", "constraint", "pulse_width", "pin_cap", "op"};
  return fmt::format("{}|{}|{}>{}|{}|{}|{}|{}|{:.6g}|{:.6g}|{:.6g}", bench, kinds[static_cast<int>(kind)], related, output,
                     pin, state_text(state), rise, setup, pt.tin_s, pt.cl_f, t_data_s);
}

std::vector<size_t> check_positions(size_t n) {
  std::set<size_t> s;
  if (n == 0) return {};
  s.insert(0);
  s.insert(n / 2);
  s.insert(n - 1);
  return {s.begin(), s.end()};
}

std::vector<std::pair<size_t, size_t>> check_points(const liberty::Table& t) {
  std::set<std::pair<size_t, size_t>> s;
  const size_t n1 = t.index_1.size(), n2 = t.index_2.size();
  if (n1 == 0 || n2 == 0) return {};
  for (auto [i, j] : {std::pair{size_t{0}, size_t{0}}, std::pair{n1 / 2, n2 / 2}, std::pair{n1 - 1, n2 - 1}}) s.insert({i, j});
  return {s.begin(), s.end()};
}

std::map<std::string, int> when_state(const std::string& when, const std::string& where) {
  std::map<std::string, int> s;
  size_t from = 0;
  while (from <= when.size()) {
    size_t to = std::min(when.find('&', from), when.size());
    std::string t = trim(when.substr(from, to - from));
    from = to + 1;
    int v = 1;
    if (!t.empty() && t[0] == '!') {
      v = 0;
      t = trim(t.substr(1));
    }
    bool name = !t.empty() && std::all_of(t.begin(), t.end(), [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
    if (!name) throw Error(4019, fmt::format("{}: when '{}' is not a conjunction of pin literals", where, when));
    s[t] = v;
  }
  return s;
}

Plan plan_library(const liberty::LibertyFile& lib, std::vector<Bench> benches) {
  Plan plan;
  plan.benches = std::move(benches);
  Builder bd{lib, plan, {}, 0};
  for (size_t i = 0; i < plan.benches.size(); ++i) {
    bd.bench = i;
    add_cell(bd);
  }
  add_defaults(bd);
  return plan;
}

}  // namespace ebcml::xcheck
