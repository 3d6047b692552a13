#include "char/characterize.h"

#include <algorithm>
#include <chrono>
#include <functional>
#include <memory>

#include <fmt/format.h>

#include "char/arc_plan.h"
#include "char/clock_to_q.h"
#include "char/grid_check.h"
#include "char/internal_power.h"
#include "char/latch_clock_threshold.h"
#include "char/negative_delay.h"
#include "char/pin_cap.h"
#include "char/pulse_width.h"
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

// Runs the jobs on the pool, each one's wall time recorded under its name; the first failure throws.
void run_timed(std::vector<std::function<void()>>& jobs, const std::vector<std::string>& names, int workers,
               const std::string& label, std::vector<std::pair<std::string, double>>& wall_s) {
  std::vector<double> wall(jobs.size(), 0.0);
  for (size_t k = 0; k < jobs.size(); ++k)
    jobs[k] = [&wall, k, f = jobs[k]] {
      auto t0 = std::chrono::steady_clock::now();
      f();
      wall[k] = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    };
  auto rep = spice::run_pool(jobs, workers, label);
  if (!rep.errors.empty())
    throw Error::passed(rep.errors.size() == 1 ? rep.errors.front()
                                       : fmt::format("{} (and {} more failures)", rep.errors.front(), rep.errors.size() - 1));
  for (size_t k = 0; k < jobs.size(); ++k) wall_s.emplace_back(names[k], wall[k]);
}

// The supply the cell's outputs switch against (VDD for SCL, VCC for npn13G2): its largest supply.
double supply_voltage(const cells::CellSpec& c) {
  double v = 0;
  for (auto& [port, x] : c.supplies_v) v = std::max(v, x);
  return v;
}

// The min_pulse_width table of the clock's high (or low) pulse: the delay grid's transitions up to the
// clock pin's limit (the constraint grid's top), and that top. One bisection per point, so a fine index
// is cheap, and the width has a kink where the ramp (tck/0.6) takes over from what the cell needs.
ConstraintTable pulse_width_table(spice::Engine& eng, const cells::CellSpec& c, bool high, const CharOptions& o) {
  const double top = o.constraint_clock_s.back();
  std::vector<double> index;
  for (double t : o.transitions_s)
    if (t < top * (1 - 1e-9)) index.push_back(t);
  index.push_back(top);
  std::vector<ArcPoint> pts;
  for (double t : index) pts.push_back({t, 0.0, 1.0});
  const auto w = measure_pulse_width(eng, c, high, pts, o);
  ConstraintTable t;
  t.pin = t.related_pin = c.clock_pin;
  t.timing_type = "min_pulse_width";
  t.data_rise = high;
  liberty::Table e;
  e.index_1 = index;
  e.values.assign(1, std::vector<double>(pts.size(), 0.0));
  t.pushout = t.passfail = t.pushout_width = t.passfail_width = e;
  for (size_t k = 0; k < w.size(); ++k) {
    t.pushout.values[0][k] = w[k].pushout;
    t.passfail.values[0][k] = w[k].passfail;
    t.pushout_width.values[0][k] = w[k].pushout_width;
    t.passfail_width.values[0][k] = w[k].passfail_width;
  }
  return t;
}

liberty::Pin& pin_of(liberty::Cell& cell, const std::string& name) {
  for (auto& p : cell.pins)
    if (p.name == name) return p;
  throw Error(2208, "internal: no pin " + name);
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

  CellResult r;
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
  if (o.leakage_states) {
    r.leakage.emplace();
    names.push_back("leakage states");
    jobs.push_back([&] { *r.leakage = measure_leakage_states(eng, c, o); });
  }
  std::map<std::string, ArcMeasurement> c2q;
  std::vector<ConstraintColumn> cons;
  std::vector<ConstraintJob> cjobs;
  if (seq) {
    c2q = clock_to_q_tables(c, o);
    for (size_t i = 0; i < o.transitions_s.size(); ++i) {
      names.push_back(fmt::format("clock_to_q row {}", i));
      jobs.push_back([&, i] { measure_clock_to_q_row(eng, c, o, i, c2q); });
    }
    if (o.pulse_width) {
      r.pulse_width.resize(has_low_pulse(c) ? 2 : 1);
      for (size_t k = 0; k < r.pulse_width.size(); ++k) {
        names.push_back(fmt::format("min pulse width {}", k == 0 ? "high" : "low"));
        jobs.push_back([&, k] { r.pulse_width[k] = pulse_width_table(eng, c, k == 0, o); });
      }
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
  run_timed(jobs, names, o.jobs, c.name, r.job_wall_s);

  // Worst state of each unate arc.
  std::vector<ArcMeasurement> comb(arcs.size());
  for (size_t a = 0; a < arcs.size(); ++a) {
    comb[a] = arc_res[a][0];
    for (size_t s = 1; s < arc_res[a].size(); ++s) keep_worst(comb[a], arc_res[a][s]);  // one sense in every state
  }
  r.constraints = assemble_constraints(c, cons, o);

  // What the library states about each arc (issue 11): non-monotonic steps in input transition and
  // constraint points off the smooth surface re-measured, the interpolation error at off-grid points.
  // Every group's jobs go on one pool; each group is finished when all have run.
  jobs.clear();
  names.clear();
  std::vector<TruthWork> works;
  auto add = [&](TruthWork w) {
    jobs.insert(jobs.end(), w.jobs.begin(), w.jobs.end());
    names.insert(names.end(), w.names.begin(), w.names.end());
    works.push_back(std::move(w));
  };
  for (size_t a = 0; a < arcs.size(); ++a) {
    // Every sensitising state at the points, the worst kept (as the table was made).
    PointMeasurer f = [&, a](const std::vector<ArcPoint>& pts, const std::string& name) {
      std::vector<PointEdges> worst;
      for (size_t s = 0; s < arcs[a].states.size(); ++s) {
        auto e = measure_tran_points(eng, c, arcs[a].related, arcs[a].output, arcs[a].states[s], arcs[a].sense, pts,
                                     name, o);
        if (s == 0) worst = e;
        else
          for (size_t k = 0; k < e.size(); ++k) keep_worst(worst[k], e[k]);
      }
      return worst;
    };
    add(delay_truth(comb[a], f, o,
                    fmt::format("{}->{} combinational{}", arcs[a].related, arcs[a].output,
                                arcs[a].when.empty() ? "" : " when " + arcs[a].when)));
  }
  for (auto& [out, m] : c2q) {
    PointMeasurer f = [&, out = out](const std::vector<ArcPoint>& pts, const std::string& name) {
      return measure_clock_to_q_points(eng, c, o, pts, name).at(out);
    };
    add(delay_truth(m, f, o, fmt::format("{}->{} rising_edge", c.clock_pin, out)));
  }
  std::vector<std::string> cons_types;
  for (auto& t : r.constraints)
    if (std::find(cons_types.begin(), cons_types.end(), t.timing_type) == cons_types.end())
      cons_types.push_back(t.timing_type);
  for (auto& type : cons_types) add(constraint_truth(eng, c, type, r.constraints, o));
  if (!r.pulse_width.empty()) add(pulse_width_truth(eng, c, r.pulse_width, o));
  run_timed(jobs, names, o.jobs, c.name + " truth", r.job_wall_s);
  // In the order added: the combinational arcs, the clock-to-output arcs, the constraint groups, the pulse width.
  std::vector<ArcTruth> truths;
  for (auto& w : works) truths.push_back(w.finish());
  size_t next_truth = 0;

  liberty::Cell& cell = r.cell;
  cell.name = c.name;
  if (r.leakage) {
    cell.leakage = r.leakage->states;
    cell.leakage_power_w = r.leakage->mean_w;
  }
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
    auto& lp = pin_of(cell, inputs[i]);
    lp.capacitance_f = caps[i].capacitance_f();
    lp.rise_capacitance_f = caps[i].rise_f;
    lp.fall_capacitance_f = caps[i].fall_f;
    r.pin_cap_rise_fall_f[inputs[i]] = {caps[i].rise_f, caps[i].fall_f};
  }
  const double vsup = supply_voltage(c);
  for (size_t a = 0; a < arcs.size(); ++a) {
    const ArcMeasurement& m = comb[a];
    liberty::TimingArc t;
    t.related_pin = arcs[a].related;
    t.timing_type = "combinational";
    t.timing_sense = sense_name(arcs[a].sense);
    t.when = arcs[a].when;
    t.cell_rise = m.cell_rise;
    t.cell_fall = m.cell_fall;
    t.rise_transition = m.rise_transition;
    t.fall_transition = m.fall_transition;
    apply_truth(t, truths[next_truth]);
    r.truth.push_back(truths[next_truth++]);
    auto related = input_nodes(c, c.pin(arcs[a].related));
    if (auto note = negative_delay_note(t, arcs[a].output, m.input_at_cross, input_amplitude_v(related), std::nullopt)) {
      cell.notes[negative_delay_key(t.related_pin, arcs[a].output)] = *note;
      t.negative_delay_reason = *note;
    }
    auto& op = pin_of(cell, arcs[a].output);
    op.timing.push_back(t);
    op.internal_power.push_back(internal_power(t.related_pin, t.when, m.rise_energy, m.fall_energy, vsup));
  }
  // A clock-to-Q below zero on a latch: measure the static clock threshold that explains it (once).
  std::optional<ClockThreshold> th;
  for (auto& [out, m] : c2q) {
    liberty::TimingArc arc = clock_to_q_arc(c, m);
    apply_truth(arc, truths[next_truth]);
    r.truth.push_back(truths[next_truth++]);
    const auto clock = input_nodes(c, c.pin(c.clock_pin));  // a sequential cell's c2q arcs only
    auto note = negative_delay_note(arc, out, m.input_at_cross, input_amplitude_v(clock), std::nullopt);
    if (note && clock_polarity(c).l0) {
      if (!th) th = measure_latch_clock_threshold(eng, c, o);
      note = negative_delay_note(arc, out, m.input_at_cross, th->amplitude_v, th->vth_v);
    }
    if (note) {
      cell.notes[negative_delay_key(arc.related_pin, out)] = *note;
      arc.negative_delay_reason = *note;
    }
    auto& op = pin_of(cell, out);
    op.timing.push_back(arc);
    op.internal_power.push_back(internal_power(arc.related_pin, "", m.rise_energy, m.fall_energy, vsup));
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
    const size_t k = std::find(cons_types.begin(), cons_types.end(), t.timing_type) - cons_types.begin();
    apply_truth(*arc, truths[next_truth + k]);
  }
  for (size_t k = 0; k < cons_types.size(); ++k) r.truth.push_back(truths[next_truth++]);
  if (!r.pulse_width.empty()) {
    const ArcTruth& pw = truths[next_truth++];
    liberty::TimingArc a;
    a.related_pin = c.clock_pin;
    a.timing_type = "min_pulse_width";
    for (auto& t : r.pulse_width) (t.data_rise ? a.rise_constraint : a.fall_constraint) = t.pushout;
    apply_truth(a, pw);
    pin_of(cell, c.clock_pin).timing.push_back(a);
    r.truth.push_back(pw);
  }
  require_negative_delay_reasons(cell, c.netlist);
  return r;
}

}  // namespace ebcml::chr
