#include "kit/corner_vars.h"
#include "char/kit_delay.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "char/kit_deck.h"
#include "char/stimulus.h"
#include "char/sweep_retry.h"
#include "char/tran_arc.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

namespace {

liberty::Table empty_table(const std::vector<double>& t, const std::vector<double>& l) {
  liberty::Table x;
  x.index_1 = t;
  x.index_2 = l;
  x.values.assign(t.size(), std::vector<double>(l.size(), 0.0));
  return x;
}

// Elementwise max of two tables on the same grid (the worst state of an arc without `when`).
void worst_into(std::optional<liberty::Table>& into, const liberty::Table& t) {
  if (!into) {
    into = t;
    return;
  }
  for (size_t i = 0; i < into->values.size(); ++i)
    for (size_t j = 0; j < into->values[i].size(); ++j) into->values[i][j] = std::max(into->values[i][j], t.values[i][j]);
}

struct NotSettled : Error {
  using Error::Error;
};


KitDelayTables measure_sequence(spice::Engine& eng, const cells::CellSpec& c, const KitLogic& m, const KitDelayPlan& d,
                                const std::vector<double>& tin, const std::vector<double>& loads,
                                const KitOptions& ko) {
  bool disable = true;
  for (auto& t : d.tests) disable = disable && t.to == Logic::Z;
  const CharOptions& o = ko.base;
  const double vdd = c.supplies_v.at("VDD");
  KitTopology topo = kit_delay_topology(m, d.tests);
  const std::string title = fmt::format("{} {} -> {} {}{}", d.arc.timing_type, d.arc.related, d.arc.pin,
                                        d.arc.when.empty() ? "" : "when " + d.arc.when + " ", d.state);
  spice::SweepSpec spec;
  spec.name = fmt::format("kit_delay_{}_{}_{}_{}{}", c.name, d.arc.related, d.arc.pin, d.arc.timing_type,
                          d.arc.when.empty() ? "" : "_" + d.arc.when);
  spec.base_deck = kit_base_deck(c, m, topo, kit::corner_vars(o.corner), vdd, ko.rpull_ohm, title);
  std::string tests;
  for (size_t j = 0; j < d.tests.size(); ++j) {
    const auto& t = d.tests[j];
    deck::Vars v = {{"j", std::to_string(j)}, {"pin", t.edge.pin}, {"dir", t.edge.to ? "rising" : "falling"},
                    {"out", t.output}, {"from", logic_name(t.from)}, {"to", logic_name(t.to)},
                    {"vmid", format_double(0.5 * vdd)}, {"vdd", format_double(vdd)},
                    {"slew_lo", format_double(o.slew_lower)}, {"slew_hi", format_double(o.slew_upper)},
                    {"disable_pct", format_double(ko.disable_pct)}};
    tests += deck::render_file(deck::decks_dir() + (t.to == Logic::Z ? "/kit_delay_disable.control" : "/kit_delay_test.control"), v);
    for (const char* k : {"o0", "o1", "e", "d", "s"}) spec.outputs.push_back(fmt::format("ebc_{}_{}", k, j));
  }
  spec.body = deck::render_file(deck::decks_dir() + "/kit_delay.control", {{"cell", c.name}, {"title", title}, {"tests", tests}});
  // Columns: every edge's centre and ramp, the load and step (altered), the measuring windows.
  std::map<std::string, spice::SweepColumn> cols;
  std::vector<std::string> order;
  auto put = [&](const std::string& n, bool alter, double v) {
    if (!cols.count(n)) {
      cols[n] = {n, alter, {}};
      order.push_back(n);
    }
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
      if (!topo.pull.empty()) put("tpre", true, x.tpre);
      // A disable is read on a current that falls to a few uA over a slow ramp: the finest step
      // (at 20 ps, sg13g2_ebufn_2's 1->Z at 1.263 ns read -1192 ps; at 1 ps, 59 ps).
      put("tstep_s", false, disable ? o.min_step_s : x.tstep);
      put("tend", false, x.tend);
      for (size_t j = 0; j < x.tb.size(); ++j) {
        put(fmt::format("tb{}", j), false, x.tb[j]);
        if (!topo.pull.empty()) put(fmt::format("th{}", j), false, x.th[j]);
        put(fmt::format("tw{}", j), false, x.tw[j]);
        put(fmt::format("ts{}", j), false, x.ts[j]);
      }
    }
  for (auto& n : order) spec.columns.push_back(cols[n]);
  // The kit decks read their step from the plain column tstep_s (sg13g2_ebufn_8's enable at 20 ps
  // stopped 2.5e-23 s short of its end; at 14.1 ps it ran through: sweep_retry.h).
  auto res = sweep_with_step_retry(eng, spec, "tstep_s");

  KitDelayTables r;
  const std::string tpl = deck::decks_dir() + "/kit_seq.sp";
  for (size_t j = 0; j < d.tests.size(); ++j) {
    const auto& t = d.tests[j];
    const bool rise = t.to == Logic::L1 || (t.to == Logic::Z && t.from == Logic::L0);
    liberty::Table dl = empty_table(tin, loads), sl = dl;
    size_t k = 0;
    for (size_t i = 0; i < tin.size(); ++i)
      for (size_t jj = 0; jj < loads.size(); ++jj, ++k) {
        const auto& p = res.points[k];
        const std::string where = fmt::format("{} [{}]: point {} ({})", tpl, spec.name, k, spice::point_label(spec, k));
        if (!p.ok) throw Error::passed(p.error);
        auto val = [&](const char* key) { return spice::point_value(p, fmt::format("ebc_{}_{}", key, j), where); };
        const double o0 = val("o0"), o1 = val("o1"), e = val("e");
        if (t.to == Logic::Z) {
          // o0/o1: the held output's current before the edge and at the end (A)
          if (std::abs(o0) < 1e-6 || std::abs(o1) > 0.02 * std::abs(o0))
            throw Error(2233, fmt::format("{}: test {}: held output {} carried {} A before the disable and {} A after: not "
                                    "a driver letting go", where, j, t.output, format_double(o0), format_double(o1)));
        } else {
          const double sw = o1 - o0;
          if (std::abs(sw) < 0.5 * vdd || (sw > 0) != rise)
            throw Error(2234, fmt::format("{}: test {}: output {} went {} -> {} V, not the planned {} -> {}", where, j, t.output,
                                    format_double(o0), format_double(o1), logic_name(t.from), logic_name(t.to)));
          if (std::abs(o1 - e) > 0.01 * std::abs(sw))
            throw NotSettled(2292, fmt::format("{}: test {}: output {} still moves at the end of its window ({} -> {} V over "
                                         "the last quarter)", where, j, t.output, format_double(e), format_double(o1)));
        }
        dl.values[i][jj] = val("d");
        sl.values[i][jj] = val("s");
      }
    (rise ? r.cell_rise : r.cell_fall) = dl;
    (rise ? r.rise_transition : r.fall_transition) = sl;
  }
  r.transients = static_cast<int>(res.points.size());
  return r;
}

}  // namespace

KitDelayTables measure_kit_delay(spice::Engine& eng, const cells::CellSpec& c, const KitLogic& m, const KitDelayPlan& d,
                                 const std::vector<double>& tin, const std::vector<double>& total_loads,
                                 double own_cap_f, const KitOptions& ko, KitArcMemo* memo) {
  std::vector<double> loads;
  for (double l : total_loads) {
    if (l - own_cap_f <= 0)
      throw Error(2235, fmt::format("{}: cell {} pin {}: load {} F is no more than the pin's own {} F", c.netlist, c.name,
                              d.arc.pin, format_double(l), format_double(own_cap_f)));
    loads.push_back(l - own_cap_f);
  }
  auto reindex = [&](KitDelayTables t) {
    for (auto* x : {&t.cell_rise, &t.cell_fall, &t.rise_transition, &t.fall_transition})
      if (*x) (*x)->index_2 = total_loads;
    return t;
  };
  KitDelayTables r;
  if (!d.side_states.empty()) {
    CharOptions o = ko.base;
    o.transitions_s = tin;
    o.loads_f = loads;
    for (size_t s = 0; s < d.side_states.size(); ++s) {
      // A slow cell (the delay cells: several hundred ps) may not have switched within tran_arc's
      // settle window at the smallest load: run again with four, then sixteen times the window.
      auto run = [&] {
        CharOptions w = o;
        for (int attempt = 0;; ++attempt) {
          try {
            return measure_tran_arc(eng, c, d.arc.related, d.arc.pin, d.side_states[s], d.senses[s], w);
          } catch (const Error& e) {
            if (attempt == 2 || std::string(e.what()).find("did not switch and return") == std::string::npos) throw;
            w.settle_s *= 4;
          }
        }
      };
      std::string key = fmt::format("{}|{}|{}|{}", d.arc.related, d.arc.pin, state_label(d.side_states[s]), d.senses[s]);
      for (double x : tin) key += "|" + format_double(x);
      for (double x : loads) key += "|" + format_double(x);
      ArcMeasurement a = memo ? memo->get(key, run) : run();
      worst_into(r.cell_rise, a.cell_rise);
      worst_into(r.cell_fall, a.cell_fall);
      worst_into(r.rise_transition, a.rise_transition);
      worst_into(r.fall_transition, a.fall_transition);
      r.transients += static_cast<int>(tin.size() * loads.size());
    }
    if (!d.rise) r.cell_rise.reset(), r.rise_transition.reset();
    if (!d.fall) r.cell_fall.reset(), r.fall_transition.reset();
    return reindex(r);
  }
  // A disable's tables have one value per input transition (the kit repeats it along the load,
  // as the time a driver takes to let go does not depend on what it drove): measured at the
  // smallest load, repeated along the row.
  bool disable = true;
  for (auto& t : d.tests) disable = disable && t.to == Logic::Z;
  auto widen = [&](KitDelayTables t) {
    if (!disable) return t;
    for (auto* x : {&t.cell_rise, &t.cell_fall, &t.rise_transition, &t.fall_transition})
      if (*x)
        for (auto& row : (*x)->values) row.assign(loads.size(), row.front());
    return t;
  };
  const std::vector<double> run_loads = disable ? std::vector<double>{loads.front()} : loads;
  // An output still creeping at the end of its window: run again with twice, then four times the
  // settle times (as tran_arc does); what still creeps stays an error.
  KitOptions w = ko;
  for (int attempt = 0;; ++attempt) {
    try {
      return reindex(widen(measure_sequence(eng, c, m, d, tin, run_loads, w)));
    } catch (const NotSettled&) {
      if (attempt == 2) throw;
      w.base.settle_s *= 2;
      w.base.settle_ohm *= 2;
      w.base.seq_settle_ohm *= 2;
    }
  }
}

ArcMeasurement KitArcMemo::get(const std::string& key, const std::function<ArcMeasurement()>& run) {
  std::shared_ptr<Entry> e;
  {
    std::lock_guard<std::mutex> l(mu_);
    auto& slot = entries_[key];
    if (!slot) slot = std::make_shared<Entry>();
    e = slot;
  }
  std::call_once(e->once, [&] {
    try {
      e->value = run();
    } catch (...) {
      e->error = std::current_exception();
    }
  });
  if (e->error) std::rethrow_exception(e->error);
  return e->value;
}

KitOutputCap measure_kit_output_cap(spice::Engine& eng, const cells::CellSpec& c, const KitLogic& m, const std::string& out,
                                    const std::vector<double>& tin, const KitOptions& ko) {
  const CharOptions& o = ko.base;
  const double vdd = c.supplies_v.at("VDD");
  std::optional<KitLogic::Vec> off;
  for (KitLogic::Vec v = 0; v < (KitLogic::Vec{1} << m.inputs().size()) && !off; ++v)
    if (m.output(out, m.power_up(v), v) == Logic::Z) off = v;
  if (!off) throw Error(2236, fmt::format("{}: cell {}: no input state leaves {} floating", c.netlist, c.name, out));
  deck::Vars v = kit::corner_vars(o.corner);
  v["cell"] = c.name;
  v["out"] = out;
  v["state"] = m.label(*off);
  v["netlist"] = c.netlist;
  v["subckt"] = c.subckt;
  v["ports"] = port_list(c);
  v["supplies"] = supply_lines(c);
  v["statics"] = static_lines(c, m.values(*off));
  v["vdd"] = format_double(vdd);
  spice::SweepSpec spec;
  spec.name = fmt::format("kit_out_cap_{}_{}", c.name, out);
  spec.base_deck = deck::render_file(deck::decks_dir() + "/kit_out_cap.sp", v);
  spec.body = deck::render_file(deck::decks_dir() + "/kit_out_cap.control", {});
  spec.outputs = {"ebc_q1", "ebc_q2"};
  spice::SweepColumn ct{"tin", true, {}}, c1{"t1", true, {}}, c2{"t2", true, {}}, cs{"tstop", true, {}},
      st{"tstep_s", false, {}};
  for (double t : tin) {
    const double full = t / 0.6, settle = o.settle_s;
    ct.values.push_back(t);
    c1.values.push_back(20e-12);
    c2.values.push_back(20e-12 + full + settle);
    cs.values.push_back(20e-12 + 2 * (full + settle));
    st.values.push_back(std::clamp(t / 40.0, o.min_step_s, o.max_step_s));
  }
  spec.columns = {ct, c1, c2, cs, st};
  auto res = sweep_with_step_retry(eng, spec);
  std::vector<double> r, f;
  for (size_t k = 0; k < res.points.size(); ++k) {
    const auto& p = res.points[k];
    if (!p.ok) throw Error::passed(p.error);
    const std::string where = fmt::format("{}/kit_out_cap.sp [{}]: point {}", deck::decks_dir(), spec.name, k);
    r.push_back(-spice::point_value(p, "ebc_q1", where) / vdd);
    f.push_back(spice::point_value(p, "ebc_q2", where) / vdd);
  }
  auto med = [](std::vector<double> x) {
    std::sort(x.begin(), x.end());
    return x.size() % 2 ? x[x.size() / 2] : 0.5 * (x[x.size() / 2 - 1] + x[x.size() / 2]);
  };
  return {med(r), med(f)};
}

}  // namespace ebcml::chr
