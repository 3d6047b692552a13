#include "char/characterize.h"

#include <chrono>
#include <functional>
#include <memory>

#include <fmt/format.h>

#include "char/arc_plan.h"
#include "char/clock_to_q.h"
#include "char/grid_check.h"
#include "char/latch_clock_threshold.h"
#include "char/negative_delay.h"
#include "char/pin_cap.h"
#include "char/seq_layout.h"
#include "char/stimulus.h"
#include "char/tran_arc.h"
#include "spice/pool.h"
#include "util/error.h"

namespace ebcml::chr {

namespace {

// Other inputs' values while `pin` is probed for its capacitance: a sensitising state of one of
// its arcs when there is one (the output then switches and its Miller charge is included), else
// all other inputs at 0 with an active-low reset held inactive and a clock at its first level.
std::map<std::string, bool> cap_state(const cells::CellSpec& c, const std::string& pin, const std::vector<CombArc>& arcs) {
  for (auto& a : arcs)
    if (a.related == pin) return a.states.front();
  std::map<std::string, bool> s;
  for (auto& p : c.pins)
    if (p.input && p.name != pin) s[p.name] = false;
  if (!c.reset_pin.empty() && c.reset_pin != pin) s[c.reset_pin] = true;
  if (!c.sequential.empty() && c.clock_pin != pin) s[c.clock_pin] = clock_polarity(c).l0;
  return s;
}

liberty::Pin& pin_of(liberty::Cell& cell, const std::string& name) {
  for (auto& p : cell.pins)
    if (p.name == name) return p;
  throw Error("internal: no pin " + name);
}

}  // namespace

CellResult characterize(spice::Engine& eng, const cells::CellSpec& c, const CharOptions& o) {
  check_ports(c);
  const bool seq = !c.sequential.empty();
  check_char_grids(o, fmt::format("{}: cell {}", c.netlist, c.name), seq);
  std::vector<CombArc> arcs;
  if (!seq) arcs = plan_combinational(c);
  // A latch passes D to its outputs while transparent: one D -> output arc per output.
  if (seq && clock_polarity(c).l0) {
    for (auto& p : c.pins) {
      if (p.input) continue;
      std::map<std::string, bool> st = {{c.clock_pin, true}};
      if (!c.reset_pin.empty()) st[c.reset_pin] = true;
      arcs.push_back({p.name, c.data_pin, output_follows_state(c, p.name) ? +1 : -1, "", {st}});
    }
  }

  std::vector<std::function<void()>> jobs;
  std::vector<std::string> names;
  std::vector<std::vector<ArcMeasurement>> arc_res(arcs.size());
  for (size_t a = 0; a < arcs.size(); ++a) {
    arc_res[a].resize(arcs[a].states.size());
    for (size_t s = 0; s < arcs[a].states.size(); ++s) {
      names.push_back(fmt::format("arc {}->{} {}", arcs[a].related, arcs[a].output, state_label(arcs[a].states[s])));
      jobs.push_back([&, a, s] {
        arc_res[a][s] = measure_tran_arc(eng, c, arcs[a].related, arcs[a].output, arcs[a].states[s], arcs[a].sense, o);
      });
    }
  }
  std::vector<std::string> inputs;
  for (auto& p : c.pins)
    if (p.input) inputs.push_back(p.name);
  std::vector<PinCap> caps(inputs.size());
  for (size_t i = 0; i < inputs.size(); ++i) {
    names.push_back("pin_cap " + inputs[i]);
    jobs.push_back([&, i] { caps[i] = measure_pin_cap(eng, c, inputs[i], cap_state(c, inputs[i], arcs), o); });
  }
  std::map<std::string, liberty::TimingArc> c2q;
  std::map<std::string, CrossLevels> c2q_levels;
  std::vector<ConstraintColumn> cons;
  std::vector<ConstraintJob> cjobs;
  if (seq) {
    c2q = clock_to_q_arcs(c, o);
    for (auto& [out, arc] : c2q) c2q_levels[out] = {*arc.cell_rise, *arc.cell_fall};
    for (size_t i = 0; i < o.transitions_s.size(); ++i) {
      names.push_back(fmt::format("clock_to_q row {}", i));
      jobs.push_back([&, i] { measure_clock_to_q_row(eng, c, o, i, c2q, c2q_levels); });
    }
    if (o.constraints) {
      cjobs = constraint_jobs(o);
      cons.resize(cjobs.size());
      for (size_t i = 0; i < cjobs.size(); ++i) {
        names.push_back(fmt::format("{} {} data {}", cjobs[i].check == Check::Setup ? "setup" : "hold",
                                    cjobs[i].data_rise ? "rise" : "fall", cjobs[i].data_index));
        jobs.push_back([&, i] { cons[i] = measure_constraint(eng, c, cjobs[i], o); });
      }
    }
  }
  std::vector<double> wall(jobs.size(), 0.0);
  for (size_t k = 0; k < jobs.size(); ++k)
    jobs[k] = [&, k, f = jobs[k]] {
      auto t0 = std::chrono::steady_clock::now();
      f();
      wall[k] = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    };
  auto rep = spice::run_pool(jobs, o.jobs, c.name);
  if (!rep.errors.empty())
    throw Error(rep.errors.size() == 1 ? rep.errors.front()
                                       : fmt::format("{} (and {} more failures)", rep.errors.front(), rep.errors.size() - 1));

  CellResult r;
  for (size_t k = 0; k < jobs.size(); ++k) r.job_wall_s.emplace_back(names[k], wall[k]);
  liberty::Cell& cell = r.cell;
  cell.name = c.name;
  for (auto& [port, v] : c.supplies_v)
    cell.pg_pins.push_back({port, port, v == 0.0 ? "primary_ground" : "primary_power"});
  for (auto& p : c.pins) {
    liberty::Pin lp;
    lp.name = p.name;
    lp.direction = p.input ? "input" : "output";
    lp.clock = p.clock;
    if (!p.input) lp.function = c.functions.at(p.name);
    cell.pins.push_back(lp);
  }
  for (size_t i = 0; i < inputs.size(); ++i) {
    pin_of(cell, inputs[i]).capacitance_f = caps[i].capacitance_f();
    r.pin_cap_rise_fall_f[inputs[i]] = {caps[i].rise_f, caps[i].fall_f};
  }
  for (size_t a = 0; a < arcs.size(); ++a) {
    ArcMeasurement m = arc_res[a][0];
    for (size_t s = 1; s < arc_res[a].size(); ++s) keep_worst(m, arc_res[a][s]);  // one sense in every state
    liberty::TimingArc t;
    t.related_pin = arcs[a].related;
    t.timing_type = "combinational";
    t.timing_sense = sense_name(arcs[a].sense);
    t.when = arcs[a].when;
    t.cell_rise = m.cell_rise;
    t.cell_fall = m.cell_fall;
    t.rise_transition = m.rise_transition;
    t.fall_transition = m.fall_transition;
    auto related = input_nodes(c, c.pin(arcs[a].related));
    if (auto note = negative_delay_note(t, arcs[a].output, m.input_at_cross, input_amplitude_v(related), std::nullopt))
      cell.notes[negative_delay_key(t.related_pin, arcs[a].output)] = *note;
    pin_of(cell, arcs[a].output).timing.push_back(t);
  }
  // A clock-to-Q below zero on a latch: measure the static clock threshold that explains it (once).
  std::optional<ClockThreshold> th;
  for (auto& [out, arc] : c2q) {
    const auto clock = input_nodes(c, c.pin(c.clock_pin));  // a sequential cell's c2q arcs only
    auto note = negative_delay_note(arc, out, c2q_levels.at(out), input_amplitude_v(clock), std::nullopt);
    if (note && clock_polarity(c).l0) {
      if (!th) th = measure_latch_clock_threshold(eng, c, o);
      note = negative_delay_note(arc, out, c2q_levels.at(out), th->amplitude_v, th->vth_v);
    }
    if (note) cell.notes[negative_delay_key(arc.related_pin, out)] = *note;
    pin_of(cell, out).timing.push_back(arc);
  }
  if (seq) {
    liberty::Sequential s;
    s.kind = c.sequential;
    if (c.sequential == "ff") {
      s.clocked_on = c.clock_pin;
      s.next_state = c.data_pin;
    } else {
      s.enable = c.clock_pin;
      s.data_in = c.data_pin;
    }
    if (!c.reset_pin.empty()) s.clear = "!" + c.reset_pin;
    cell.sequential = s;
  }
  if (seq && o.constraints && clock_polarity(c).l0)
    cell.notes["hold"] = "hold_falling: the 10 % criterion bounds what a late data edge adds to the held output (no clock-to-Q to push out)";
  r.constraints = assemble_constraints(c, cons, o);
  for (auto& t : r.constraints) {
    auto& dp = pin_of(cell, t.pin);
    liberty::TimingArc* arc = nullptr;
    for (auto& a : dp.timing)
      if (a.timing_type == t.timing_type && a.related_pin == t.related_pin) arc = &a;
    if (!arc) {
      liberty::TimingArc a;
      a.related_pin = t.related_pin;
      a.timing_type = t.timing_type;
      dp.timing.push_back(a);
      arc = &dp.timing.back();
    }
    (t.data_rise ? arc->rise_constraint : arc->fall_constraint) = t.pushout;
  }
  require_negative_delay_reasons(cell, c.netlist);
  return r;
}

}  // namespace ebcml::chr
