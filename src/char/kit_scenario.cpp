#include "char/kit_scenario.h"

#include <algorithm>
#include <deque>
#include <set>
#include <tuple>

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::chr {

namespace {

using Vec = KitLogic::Vec;
using State = KitLogic::State;
using Node = std::pair<Vec, State>;

bool known(Logic l) { return l == Logic::L0 || l == Logic::L1; }
bool storage_known(const KitLogic& m, const State& s) { return !m.sequential() || known(s.q); }

// Every node reachable from power-up, in breadth-first order, with its parent and the edge from it.
struct Reach {
  std::vector<Node> order;
  std::map<Node, std::pair<Node, KitEdge>> parent;  // absent for a start node
  std::map<Node, int> depth;
};

Reach reach_from(const KitLogic& m, const std::vector<Node>& from) {
  Reach r;
  std::deque<Node> q;
  for (auto& n : from)
    if (!r.depth.count(n)) {
      r.depth[n] = 0;
      r.order.push_back(n);
      q.push_back(n);
    }
  const size_t n_in = m.inputs().size();
  while (!q.empty()) {
    Node n = q.front();
    q.pop_front();
    for (size_t i = 0; i < n_in; ++i) {
      Vec b = n.first ^ (Vec{1} << i);
      Node nx{b, m.step(n.second, n.first, b)};
      if (r.depth.count(nx)) continue;
      r.depth[nx] = r.depth[n] + 1;
      r.parent[nx] = {n, KitEdge{m.inputs()[i], static_cast<bool>((b >> i) & 1u)}};
      r.order.push_back(nx);
      q.push_back(nx);
    }
  }
  return r;
}

std::vector<KitEdge> path_of(const Reach& r, Node n, Vec* start) {
  std::vector<KitEdge> edges;
  for (auto it = r.parent.find(n); it != r.parent.end(); it = r.parent.find(n)) {
    edges.push_back(it->second.second);
    n = it->second.first;
  }
  std::reverse(edges.begin(), edges.end());
  if (start) *start = n.first;
  return edges;
}

std::string state_text(const KitLogic& m, Vec v, const State& s) {
  std::string t = m.label(v);
  if (m.sequential()) t += " state=" + logic_name(s.q);
  return t;
}

struct Family {
  KitCheckKind kind;
  bool rising;  // the related edge
};

std::optional<Family> check_family(const std::string& tt) {
  static const std::vector<std::pair<std::string, KitCheckKind>> kinds = {
      {"non_seq_setup_", KitCheckKind::Setup}, {"non_seq_hold_", KitCheckKind::Hold}, {"setup_", KitCheckKind::Setup},
      {"hold_", KitCheckKind::Hold},           {"recovery_", KitCheckKind::Setup},    {"removal_", KitCheckKind::Hold}};
  for (auto& [prefix, k] : kinds)
    if (tt.rfind(prefix, 0) == 0) {
      std::string edge = tt.substr(prefix.size());
      if (edge != "rising" && edge != "falling") return std::nullopt;
      return Family{k, edge == "rising"};
    }
  return std::nullopt;
}

bool is_delay_type(const std::string& tt) {
  return tt == "combinational" || tt == "rising_edge" || tt == "falling_edge" || tt == "clear" || tt == "preset" ||
         tt.rfind("three_state_", 0) == 0;
}

// Levels an output shows before and after a delay test's edge, for the table direction `rise`.
struct Want {
  Logic from, to;
  bool enable = false;  // from Z, with the load charged to `held`
  Logic held = Logic::X;
};

Want wanted(const std::string& tt, bool rise) {
  if (tt.rfind("three_state_enable", 0) == 0) return {Logic::Z, rise ? Logic::L1 : Logic::L0, true, rise ? Logic::L0 : Logic::L1};
  if (tt.rfind("three_state_disable", 0) == 0) return {rise ? Logic::L0 : Logic::L1, Logic::Z};
  return {rise ? Logic::L0 : Logic::L1, rise ? Logic::L1 : Logic::L0};
}

}  // namespace

std::string logic_name(Logic l) {
  switch (l) {
    case Logic::L0: return "0";
    case Logic::L1: return "1";
    case Logic::Z: return "Z";
    default: return "X";
  }
}

std::string kit_no_timing_reason(const liberty::LibertyFile& lib, const std::string& cell) {
  int outputs = 0, timings = 0;
  bool constant = true;
  for (auto* p : lib.cell(cell).children("pin")) {
    timings += static_cast<int>(p->children("timing").size());
    const std::string dir = p->attr("direction").value_or("");
    if (dir == "output" || dir == "inout") {
      ++outputs;
      const std::string f = p->attr("function").value_or("");
      if (f != "0" && f != "1") constant = false;
    }
  }
  if (timings > 0) return "";
  if (outputs == 0) return "no output pin (fill, decap, antenna diode)";
  if (constant) return "constant output (tie cell)";
  return "pins without timing groups";
}

std::vector<std::pair<Vec, State>> kit_power_up_starts(const KitLogic& m) {
  std::vector<Node> out;
  const Vec n = Vec{1} << m.inputs().size();
  for (Vec v = 0; v < n; ++v) out.push_back({v, m.power_up(v)});
  return out;
}

std::vector<std::pair<Vec, State>> kit_reachable(const KitLogic& m) { return reach_from(m, kit_power_up_starts(m)).order; }

std::optional<std::vector<KitEdge>> kit_path(const KitLogic& m, const std::vector<std::pair<Vec, State>>& from, Vec v,
                                             const State& s, Vec* start) {
  Reach r = reach_from(m, from);
  Node goal{v, s};
  if (!r.depth.count(goal)) return std::nullopt;
  return path_of(r, goal, start);
}

KitCellPlan plan_kit_cell(const KitLogic& m, const liberty::LibertyFile& lib, const std::string& cell) {
  KitCellPlan plan;
  const Reach reach = reach_from(m, kit_power_up_starts(m));
  const std::string where = fmt::format("{}: cell {}", lib.path(), cell);
  auto out_index = [&](const std::string& o) {
    return static_cast<size_t>(std::find(m.outputs().begin(), m.outputs().end(), o) - m.outputs().begin());
  };
  // A sequence from power-up to the node, or from the end of a previous test.
  auto sequence_to = [&](const Node& target, const std::optional<Node>& after) {
    KitSequence q;
    q.v0 = target.first;
    q.s0 = target.second;
    if (after) {
      Vec st = 0;
      auto p = kit_path(m, {*after}, target.first, target.second, &st);
      if (!p) throw Error(2256, fmt::format("{}: no input sequence from {} to {}", where, state_text(m, after->first, after->second),
                                      state_text(m, target.first, target.second)));
      q.start = st;
      q.setup = *p;
    } else {
      q.setup = path_of(reach, target, &q.start);
    }
    return q;
  };

  for (const std::string& pin : m.outputs()) {
    for (auto& t : lib.timings(cell, pin)) {
      KitArcRef arc{pin, t.related_pin, t.timing_type, t.when, t.timing_sense};
      if (!is_delay_type(t.timing_type)) {
        plan.notes.push_back(fmt::format("{} {} {}: timing_type not planned on an output", pin, t.related_pin, t.timing_type));
        continue;
      }
      std::optional<LogicFunction> when;
      if (!t.when.empty()) when.emplace(t.when, where + " when");
      KitDelayPlan d;
      d.arc = arc;
      d.rise = t.tables.count("cell_rise") > 0;
      d.fall = t.tables.count("cell_fall") > 0;
      const std::string& rel = t.related_pin;
      // Combinational arcs whose side inputs alone set the state: tran_arc, every such state. Each of
      // tran_arc's two runs starts from the DC operating point at its level of the related pin, so
      // the inputs alone must set the state at both levels: a clock gate's latch holds while CLK is
      // high, and its DC point there is whichever state the solver lands in (sg13g2_slgcp_1 with
      // GATE=1 landed with int_GATE low: GCLK never fell); such arcs take the event sequences below.
      if (t.timing_type == "combinational") {
        std::vector<std::string> others;
        for (auto& i : m.inputs())
          if (i != rel) others.push_back(i);
        for (Vec w = 0; w < (Vec{1} << others.size()); ++w) {
          Vec lo = 0;
          for (size_t i = 0; i < others.size(); ++i) lo = m.with(lo, others[i], (w >> i) & 1u);
          lo = m.with(lo, rel, false);
          const Vec hi = m.with(lo, rel, true);
          State s_lo = m.power_up(lo), s_hi = m.step(s_lo, lo, hi), s_back = m.step(s_hi, hi, lo);
          Logic o_lo = m.output(pin, s_lo, lo), o_hi = m.output(pin, s_hi, hi);
          if (!known(o_lo) || !known(o_hi) || o_lo == o_hi || !(s_back == s_lo)) continue;
          if (!storage_known(m, s_lo) || !(m.power_up(hi) == s_hi)) continue;
          if (when && !m.condition(*when, s_lo, lo)) continue;
          int sense = o_hi == Logic::L1 ? +1 : -1;
          if (t.timing_sense == "positive_unate" && sense < 0) continue;
          if (t.timing_sense == "negative_unate" && sense > 0) continue;
          std::map<std::string, bool> side;
          for (size_t i = 0; i < others.size(); ++i) side[others[i]] = (w >> i) & 1u;
          d.side_states.push_back(side);
          d.senses.push_back(sense);
          d.state += (d.state.empty() ? "" : "; ") + m.label(lo);
        }
        if (!d.side_states.empty()) {
          plan.delays.push_back(d);
          continue;
        }
      }
      // Event sequences: one test per output direction, from power-up and then from the first test's end.
      std::optional<Node> after;
      for (bool rise : {true, false}) {
        if (rise ? !d.rise : !d.fall) continue;
        const Want w = wanted(t.timing_type, rise);
        std::vector<bool> dirs;
        if (t.timing_type == "rising_edge") dirs = {true};
        else if (t.timing_type == "falling_edge") dirs = {false};
        else dirs = {true, false};
        std::optional<std::tuple<int, int, size_t>> best_key;
        Node best;
        KitEdge best_edge;
        for (size_t k = 0; k < reach.order.size(); ++k) {
          const Node& n = reach.order[k];
          if (!storage_known(m, n.second)) continue;
          for (bool up : dirs) {
            if (m.bit(n.first, rel) == up) continue;
            const Vec v1 = m.with(n.first, rel, up);
            const State s1 = m.step(n.second, n.first, v1);
            Logic o0 = m.output(pin, n.second, n.first), o1 = m.output(pin, s1, v1);
            if (o0 != w.from || o1 != w.to || !storage_known(m, s1)) continue;
            if (w.enable && n.second.held.at(out_index(pin)) != w.held) continue;
            if (!w.enable && w.to != Logic::Z && !known(o0)) continue;
            if (when && !m.condition(*when, n.second, n.first)) continue;
            // The sense of a unate arc names the related edge: positive_unate rises with the output.
            if (t.timing_type != "rising_edge" && t.timing_type != "falling_edge" &&
                t.timing_type.rfind("three_state", 0) != 0) {
              if (t.timing_sense == "positive_unate" && up != rise) continue;
              if (t.timing_sense == "negative_unate" && up == rise) continue;
            }
            auto key = std::make_tuple(m.async_active(n.first), reach.depth.at(n), k);
            if (!best_key || key < *best_key) {
              best_key = key;
              best = n;
              best_edge = {rel, up};
            }
          }
        }
        if (!best_key)
          throw Error(2257, fmt::format("{}: pin {} related {} {}{}: no state makes the output {}", where, pin, rel,
                                  t.timing_type, t.when.empty() ? "" : " when " + t.when,
                                  rise ? "rise" : "fall"));
        KitDelayTest test;
        test.seq = sequence_to(best, after);
        test.edge = best_edge;
        test.output = pin;
        test.from = w.from;
        test.to = w.to;
        const Vec v1 = m.with(best.first, rel, best_edge.to);
        after = Node{v1, m.step(best.second, best.first, v1)};
        d.state += (d.state.empty() ? "" : "; ") + state_text(m, best.first, best.second);
        d.tests.push_back(test);
      }
      plan.delays.push_back(d);
    }
  }

  for (const std::string& pin : m.inputs()) {
    for (auto& t : lib.timings(cell, pin)) {
      KitArcRef arc{pin, t.related_pin, t.timing_type, t.when, t.timing_sense};
      std::optional<LogicFunction> when;
      if (!t.when.empty()) when.emplace(t.when, where + " when");
      const bool pulse = t.timing_type == "min_pulse_width";
      auto fam = check_family(t.timing_type);
      if (!pulse && !fam) {
        plan.notes.push_back(fmt::format("{} {} {}: timing_type not planned", pin, t.related_pin, t.timing_type));
        continue;
      }
      if (pulse && t.related_pin != pin)
        throw Error(2258, fmt::format("{}: min_pulse_width of {} related to {}: only a pin's own pulse is handled", where, pin,
                                t.related_pin));
      for (bool rise : {true, false}) {
        if (!t.tables.count(rise ? "rise_constraint" : "fall_constraint")) continue;
        KitCheckPlan c;
        c.arc = arc;
        c.constrained_rise = rise;
        c.kind = pulse ? KitCheckKind::Pulse : fam->kind;
        if (pulse) {
          c.related = {pin, rise};  // a high pulse (rise_constraint) starts rising
          c.constrained = {pin, !rise};
        } else {
          c.related = {t.related_pin, fam->rising};
          c.constrained = {pin, rise};
        }
        std::optional<std::tuple<int, size_t, int, int, int, size_t>> best_key;
        for (size_t k = 0; k < reach.order.size(); ++k) {
          const Node& n = reach.order[k];
          const Vec v0 = n.first;
          const State& s0 = n.second;
          if (!storage_known(m, s0)) continue;
          if (m.bit(v0, c.related.pin) == c.related.to) continue;
          if (!pulse && m.bit(v0, c.constrained.pin) == c.constrained.to) continue;
          if (when && !m.condition(*when, s0, v0)) continue;
          // The two orders: the passing one and the failing one (a pulse fails by not being there).
          std::vector<KitEdge> pass_order, fail_order;
          if (pulse) {
            pass_order = {c.related, c.constrained};
          } else if (c.kind == KitCheckKind::Setup) {
            pass_order = {c.constrained, c.related};
            fail_order = {c.related, c.constrained};
          } else {
            pass_order = {c.related, c.constrained};
            fail_order = {c.constrained, c.related};
          }
          auto run = [&](const std::vector<KitEdge>& order, std::vector<std::pair<Vec, State>>& trail) {
            Vec v = v0;
            State s = s0;
            for (auto& e : order) {
              Vec b = m.with(v, e.pin, e.to);
              s = m.step(s, v, b);
              v = b;
              trail.push_back({v, s});
            }
          };
          std::vector<std::pair<Vec, State>> pt, ft;
          run(pass_order, pt);
          run(fail_order, ft);
          for (size_t oi = 0; oi < m.outputs().size(); ++oi) {
            const std::string& out = m.outputs()[oi];
            Logic o0 = m.output(out, s0, v0), o1 = m.output(out, pt[0].second, pt[0].first),
                  op = m.output(out, pt[1].second, pt[1].first);
            Logic of = pulse ? o0 : m.output(out, ft[1].second, ft[1].first);
            if (!known(o0) || !known(o1) || !known(op) || !known(of)) continue;
            KitCheckPlan::Outcome oc;
            int rank;
            if (pulse) {
              if (op != o0) oc = KitCheckPlan::Outcome::Switching, rank = 0;
              else if (o1 != o0) oc = KitCheckPlan::Outcome::Through, rank = 1;
              else continue;
            } else {
              if (op == of) continue;  // the order does not matter for this output
              if (op != o0) oc = KitCheckPlan::Outcome::Switching, rank = 0;
              else if (o1 == o0) oc = KitCheckPlan::Outcome::Holding, rank = 1;
              else continue;  // glitches on the passing order: not a clean check
            }
            // Where the constrained pin's edge can move the output either way (a scan enable
            // choosing between D and SCD), the state where what the edge selects moves the output
            // the same way as the pin: the kit's choice, i.e. D=0 SCD=1 in all four SCE checks. A
            // setup's passing order captures the new selection, a hold's failing order does (on
            // sg13g2_sdfrbpq_2 SCE setup fall_constraint the falling Q agrees with the kit to 5 ps,
            // the rising Q is off by 108 ps; on sg13g2_sdfrbpq_1's 2 x 2 corner SCE hold medians
            // 4.3 / 6.2 % rise / fall this way, 14.4 / 23.7 % with the passing Q moving with SCE).
            const Logic selected = c.kind == KitCheckKind::Setup ? op : of;
            const int same_way = pulse ? 0 : (((selected == Logic::L1) == c.constrained.to) ? 0 : 1);
            auto key = std::make_tuple(rank, oi, same_way, m.async_active(v0), reach.depth.at(n), k);
            if (best_key && !(key < *best_key)) continue;
            best_key = key;
            c.seq = sequence_to(n, std::nullopt);
            c.output = out;
            c.out0 = o0;
            c.out_pass = oc == KitCheckPlan::Outcome::Through ? o1 : op;
            c.out_fail = pulse ? o0 : of;
            c.outcome = oc;
            // Which edge of the passing order moves the output.
            const bool first_moves = o1 != o0;
            const KitEdge& trig = first_moves ? pass_order[0] : pass_order[1];
            c.trigger_constrained = pulse ? !first_moves : (trig.pin == c.constrained.pin && trig.to == c.constrained.to);
            c.state = state_text(m, v0, s0) + " output " + out;
          }
        }
        if (!best_key)
          throw Error(2259, fmt::format("{}: pin {} related {} {} {}{}: no state where the order of the edges decides an output",
                                  where, pin, t.related_pin, t.timing_type, rise ? "rise_constraint" : "fall_constraint",
                                  t.when.empty() ? "" : " when " + t.when));
        plan.checks.push_back(c);
      }
    }
  }
  return plan;
}

}  // namespace ebcml::chr
