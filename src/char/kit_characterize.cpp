#include "char/kit_characterize.h"

#include <optional>
#include <algorithm>
#include <mutex>

#include <fmt/format.h>

#include "char/kit_check.h"
#include "char/kit_delay.h"
#include "char/stimulus.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

namespace {

const liberty::RefTiming& ref_of(const liberty::LibertyFile& lib, const std::string& cell, const KitArcRef& a) {
  static thread_local std::vector<liberty::RefTiming> keep;
  keep = lib.timings(cell, a.pin);
  for (auto& t : keep)
    if (t.related_pin == a.related && t.timing_type == a.timing_type && t.when == a.when) return t;
  throw Error(2228, fmt::format("{}: cell {} pin {}: no timing group {} {} when '{}'", lib.path(), cell, a.pin, a.related,
                          a.timing_type, a.when));
}

std::string group_key(const KitArcRef& a) { return a.pin + "|" + a.related + "|" + a.timing_type + "|" + a.when; }

// The sensitising state a pin's capacitance is measured in: a side state of a combinational arc from
// the pin when there is one (its output then switches, Miller charge included), else the lowest
// vector of the other inputs in which the pin at 1 leaves every clear/preset inactive.
std::map<std::string, bool> cap_state(const KitLogic& m, const KitCellPlan& plan, const std::string& pin) {
  for (auto& d : plan.delays)
    if (d.arc.related == pin && !d.side_states.empty()) return d.side_states.front();
  const KitLogic::Vec n = KitLogic::Vec{1} << m.inputs().size();
  for (KitLogic::Vec v = 0; v < n; ++v) {
    if (m.bit(v, pin)) continue;
    if (m.async_active(m.with(v, pin, true)) != 0) continue;
    auto vals = m.values(v);
    vals.erase(pin);
    return vals;
  }
  auto vals = m.values(0);
  vals.erase(pin);
  return vals;
}

std::vector<double> crop(std::vector<double> v, int n) {
  if (n > 0 && v.size() > static_cast<size_t>(n)) v.resize(static_cast<size_t>(n));
  return v;
}

}  // namespace

std::string kit_cell_kind(const KitLogic& m, const liberty::LibertyFile& lib, const std::string& cell) {
  const liberty::Group& g = lib.cell(cell);
  if (m.has_three_state()) return "three-state";
  if (!g.children("statetable").empty()) return "clock gate";
  auto seq_group = [&](const char* t) -> const liberty::Group* {
    auto c = g.children(t);
    return c.empty() ? nullptr : c[0];
  };
  if (auto* ff = seq_group("ff")) {
    std::string ns = ff->attr("next_state").value_or("");
    if (ns.find_first_of("*+!") != std::string::npos) return "scan flip-flop";
    if (ff->attr("clear") || ff->attr("preset")) return "flip-flop with reset";
    return "flip-flop";
  }
  if (auto* l = seq_group("latch")) {
    const bool neg = l->attr("enable").value_or("").find('!') != std::string::npos;
    const bool rst = l->attr("clear") || l->attr("preset");
    return std::string(neg ? "negative latch" : "latch") + (rst ? " with reset" : "");
  }
  if (cell.find("dlygate") != std::string::npos) return "delay cell";
  std::string f;
  for (auto* p : g.children("pin"))
    if (auto fn = p->attr("function")) f += *fn;
  if (f.find('^') != std::string::npos) return "xor";
  const bool has_and = f.find('*') != std::string::npos, has_or = f.find('+') != std::string::npos;
  if (has_and && has_or) return "complex gate";
  return "simple gate";
}

struct KitCellWork::State {
  spice::Engine& eng;
  cells::CellSpec spec;
  const liberty::LibertyFile& lib;
  std::string cell;
  KitOptions ko;
  KitLogic logic;
  KitCellPlan plan;
  std::vector<KitGroupResult> groups;
  std::map<std::string, size_t> group_index;
  std::map<std::string, PinCap> caps;
  std::map<std::string, KitPinCapState> caps_half;
  KitArcMemo memo;
  std::mutex mu;
  std::string error;
  int failed = 0;
  State(spice::Engine& e, cells::CellSpec s, const liberty::LibertyFile& l, const std::string& c, const KitOptions& o)
      : eng(e), spec(std::move(s)), lib(l), cell(c), ko(o), logic(l, c) {}
};

KitCellWork::KitCellWork(spice::Engine& eng, cells::CellSpec spec, const liberty::LibertyFile& lib, const std::string& cell,
                         const KitOptions& ko)
    : st_(std::make_shared<State>(eng, std::move(spec), lib, cell, ko)) {
  State& s = *st_;
  s.plan = plan_kit_cell(s.logic, lib, cell);
  auto group_of = [&](const KitArcRef& a, bool check) -> size_t {
    auto key = group_key(a);
    auto it = s.group_index.find(key);
    if (it != s.group_index.end()) return it->second;
    KitGroupResult g;
    g.arc = a;
    g.check = check;
    s.groups.push_back(g);
    return s.group_index[key] = s.groups.size() - 1;
  };
  // Guard every job: a failure is kept (the first one named) and counted, never thrown past the pool.
  auto guarded = [st = st_](std::function<void()> f) {
    return [st, f] {
      try {
        f();
      } catch (const std::exception& e) {
        std::lock_guard<std::mutex> l(st->mu);
        if (st->error.empty()) st->error = e.what();
        ++st->failed;
      }
    };
  };
  for (auto& d : s.plan.delays) {
    size_t gi = group_of(d.arc, false);
    const auto& ref = ref_of(lib, cell, d.arc);
    // The kit's rise and fall tables may sit on different load grids (a three-state output: its own
    // capacitance added to the usual grid); each direction is measured on its own grid.
    const liberty::RefTable* gr = ref.tables.count("cell_rise") ? &ref.tables.at("cell_rise") : nullptr;
    const liberty::RefTable* gf = ref.tables.count("cell_fall") ? &ref.tables.at("cell_fall") : nullptr;
    for (auto* g : {gr, gf})
      if (g && (g->variable_1 != "input_net_transition" || g->variable_2 != "total_output_net_capacitance"))
        throw Error(2229, fmt::format("{}: cell {} pin {}: delay template variables {}, {} not handled", lib.path(), cell,
                                d.arc.pin, g->variable_1, g->variable_2));
    const bool tri = s.logic.has_three_state() && lib.pin(cell, d.arc.pin).attr("three_state").has_value();
    const bool split = tri || (gr && gf && (gr->table.index_1 != gf->table.index_1 || gr->table.index_2 != gf->table.index_2));
    s.groups[gi].state = d.state;
    struct Pass {
      const liberty::RefTable* grid;
      bool rise, fall;
    };
    std::vector<Pass> passes;
    if (split) {
      if (gr) passes.push_back({gr, true, false});
      if (gf) passes.push_back({gf, false, true});
    } else {
      passes.push_back({gr ? gr : gf, true, true});
    }
    for (auto& ps : passes) {
      names_.push_back(fmt::format("{} {} {}->{}", cell, d.arc.timing_type, d.arc.related, d.arc.pin));
      // A three-state output's index_2 is the kit's load grid plus the pin's declared capacitance
      // (0.00556376 = 0.001 + rise_capacitance 0.00456376 on einvn_2 Z): the kit simulated the
      // usual loads and added the pin's own; the same loads are put on ours.
      double own = 0;
      if (tri) {
        auto v = lib.pin(cell, d.arc.pin).attr(ps.rise ? "rise_capacitance" : "fall_capacitance");
        if (!v) v = lib.pin(cell, d.arc.pin).attr("capacitance");
        own = v ? parse_number(*v).value_or(0.0) * lib.cap_unit_f() : 0.0;
      }
      jobs_.push_back(guarded([st = st_, d, gi, own, ps, tin = crop(ps.grid->table.index_1, ko.max_grid),
                               loads = crop(ps.grid->table.index_2, ko.max_grid)] {
        KitDelayTables t = measure_kit_delay(st->eng, st->spec, st->logic, d, tin, loads, own, st->ko, &st->memo);
        std::lock_guard<std::mutex> l(st->mu);
        auto& g = st->groups[gi];
        if (ps.rise && t.cell_rise) g.tables["cell_rise"] = *t.cell_rise;
        if (ps.fall && t.cell_fall) g.tables["cell_fall"] = *t.cell_fall;
        if (ps.rise && t.rise_transition) g.tables["rise_transition"] = *t.rise_transition;
        if (ps.fall && t.fall_transition) g.tables["fall_transition"] = *t.fall_transition;
      }));
    }
  }
  // The constraint load: the smallest load of the cell's delay grids (the kit states none).
  double cl = 1e-15;
  for (auto& d : s.plan.delays) {
    const auto& ref = ref_of(lib, cell, d.arc);
    for (auto& [n, t] : ref.tables)
      if (!t.table.index_2.empty() && t.variable_2 == "total_output_net_capacitance") cl = t.table.index_2.front();
    break;
  }
  for (auto& c : s.plan.checks) {
    size_t gi = group_of(c.arc, true);
    const auto& ref = ref_of(lib, cell, c.arc);
    const std::string tname = c.constrained_rise ? "rise_constraint" : "fall_constraint";
    const auto& kt = ref.tables.at(tname);
    std::vector<double> rel, con;
    if (kt.variable_1 == "constrained_pin_transition" && kt.variable_2.empty()) {
      con = kt.table.index_1;
    } else if (kt.variable_1 == "constrained_pin_transition" && kt.variable_2 == "related_pin_transition") {
      con = kt.table.index_1, rel = kt.table.index_2;
    } else if (kt.variable_1 == "related_pin_transition" && kt.variable_2 == "constrained_pin_transition") {
      rel = kt.table.index_1, con = kt.table.index_2;
    } else {
      throw Error(2230, fmt::format("{}: cell {} pin {} {}: constraint template variables {}, {} not handled", lib.path(),
                              cell, c.arc.pin, c.arc.timing_type, kt.variable_1, kt.variable_2));
    }
    rel = crop(rel, ko.max_grid);
    con = crop(con, ko.max_grid);
    s.groups[gi].state += (s.groups[gi].state.empty() ? "" : "; ") + tname.substr(0, 4) + ": " + c.state;
    s.groups[gi].outcome = c.outcome == KitCheckPlan::Outcome::Switching ? "switching"
                           : c.outcome == KitCheckPlan::Outcome::Holding ? "holding" : "through";
    names_.push_back(fmt::format("{} {} {} {}", cell, c.arc.pin, c.arc.timing_type, tname));
    jobs_.push_back(guarded([st = st_, c, gi, rel, con, cl, tname] {
      KitCheckTable t = measure_kit_check(st->eng, st->spec, st->logic, c, rel, con, cl, st->ko);
      std::lock_guard<std::mutex> l(st->mu);
      auto& g = st->groups[gi];
      g.tables[tname] = t.pushout;
      g.passfail[tname] = t.passfail;
      g.width[tname] = t.pushout_width;
      g.transients += t.transients;
      g.points += t.points;
      g.limited += t.limited;
    }));
  }
  // Pin capacitances on the grid of the cell's first delay group.
  if (!s.plan.delays.empty()) {
    const auto& ref = ref_of(lib, cell, s.plan.delays.front().arc);
    const auto& grid = ref.tables.count("cell_rise") ? ref.tables.at("cell_rise") : ref.tables.at("cell_fall");
    for (auto& pin : s.logic.inputs()) {
      auto side = cap_state(s.logic, s.plan, pin);
      names_.push_back(fmt::format("{} pin_cap {}", cell, pin));
      jobs_.push_back(guarded([st = st_, pin, side, tin = crop(grid.table.index_1, ko.max_grid),
                               loads = crop(grid.table.index_2, ko.max_grid)] {
        CharOptions o = st->ko.base;
        o.transitions_s = tin;
        o.loads_f = loads;
        // Two independent sessions: the second is tried even when the first fails, so that a plan
        // (spice/plan.h) writes both in one round; the first failure is thrown afterwards.
        PinCap c;
        std::optional<Error> first;
        try {
          c = measure_pin_cap(st->eng, st->spec, pin, side, o);
        } catch (const Error& e) {
          first = e;
        }
        auto half = measure_kit_pin_cap_states(st->eng, st->spec, st->logic, pin, tin, loads, st->ko, &side);
        if (first) throw *first;
        std::lock_guard<std::mutex> l(st->mu);
        st->caps[pin] = c;
        st->caps_half[pin] = half.front();
      }));
    }
  }
}

KitCellResult KitCellWork::finish() {
  State& s = *st_;
  KitCellResult r;
  r.cell = s.cell;
  r.kind = kit_cell_kind(s.logic, s.lib, s.cell);
  r.groups = s.groups;
  r.caps = s.caps;
  r.caps_half = s.caps_half;
  r.error = s.error;
  r.failed_jobs = s.failed;
  liberty::Cell& c = r.liberty;
  c.name = s.cell;
  for (auto& [port, v] : s.spec.supplies_v) c.pg_pins.push_back({port, port, v == 0.0 ? "primary_ground" : "primary_power"});
  for (auto& p : s.spec.pins) {
    liberty::Pin lp;
    lp.name = p.name;
    lp.direction = p.input ? "input" : "output";
    lp.clock = p.clock;
    if (!p.input) lp.function = s.spec.functions.at(p.name);
    if (auto it = s.caps.find(p.name); it != s.caps.end()) lp.capacitance_f = it->second.capacitance_f();
    for (auto& g : r.groups) {
      if (g.arc.pin != p.name) continue;
      liberty::TimingArc a;
      a.related_pin = g.arc.related;
      a.timing_type = g.arc.timing_type;
      a.timing_sense = g.arc.timing_sense;
      a.when = g.arc.when;
      auto get = [&](const char* n) -> std::optional<liberty::Table> {
        auto it = g.tables.find(n);
        if (it == g.tables.end()) return std::nullopt;
        return it->second;
      };
      a.cell_rise = get("cell_rise");
      a.cell_fall = get("cell_fall");
      a.rise_transition = get("rise_transition");
      a.fall_transition = get("fall_transition");
      a.rise_constraint = get("rise_constraint");
      a.fall_constraint = get("fall_constraint");
      lp.timing.push_back(a);
    }
    c.pins.push_back(lp);
  }
  return r;
}

}  // namespace ebcml::chr
