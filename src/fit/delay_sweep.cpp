#include "fit/delay_sweep.h"

#include <algorithm>
#include <cmath>
#include <set>

#include <fmt/format.h>

#include "cells/testbench.h"
#include "defaults.h"
#include "deck/render.h"
#include "deck/spice_line.h"
#include "kit/corner_vars.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::fit {

namespace {

constexpr double kT0 = 20e-12;   // first edge of a sequential cell's clock (initialises the state)
constexpr double kEdge = 1e-12;  // step-like input (book §6.2.2)
constexpr int kRetries = 2;      // window x4 each

// First guess of the window: 0.69 R_D (CL + C_self) with R_D = Vswing/(2 Iss) (eq. 7.15, 6.6), C_self
// from the pair width; generous, since a short window only costs a re-run.
double window_guess(const DelayPoint& p) {
  double rd = p.at.vswing_v / (2 * p.at.iss_a);
  double c_self = 10e-15 + 3e-9 * p.w_n_m;
  return std::max(50e-12, 12 * 0.69 * rd * (p.at.cl_f + c_self));
}

// The delay model under playback: an instance driven by the same input pair as the cell, its own
// outputs, the point's model delay as its parameter.
std::string playback_lines(const std::string& in, const std::string& model_file) {
  return fmt::format("* the delay model, played back on the same input\n.include {}\n.param td_model=1e-12\n{}\n",
                     model_file,
                     deck::instance("XMODEL", {in + "_p", in + "_n", "mout_p", "mout_n"}, "delay_model",
                                    "td=" + deck::brace("td_model")));
}

// Event times of one window of length tp (a vector of the session), as `let` lines: combinational
// edges at t0 and t0+tp, stop at t0+2tp; sequential clock edges at t0 (state), t0+tp and t0+2tp,
// stop at t0+2.5tp. Each half window ends with a settling check over its last tenth.
std::string event_times(bool seq) {
  std::string s = seq ? "let first = p_t0 + tp\nlet second = first + tp\nlet stop = second + 0.5 * tp\n"
                        "let td1 = first - 0.25 * tp\n"
                      : "let first = p_t0\nlet second = first + tp\nlet stop = second + tp\nlet td1 = 0.5 * p_t0\n";
  s += "let td2 = second - 0.25 * tp\nlet tchk1 = second - 2 * p_tedge\nlet tchk1e = second - 0.1 * tp\n";
  s += "let tchk2 = stop - 2 * p_tedge\n";
  s += seq ? "let tchk2e = stop - 0.05 * tp\n" : "let tchk2e = stop - 0.1 * tp\n";
  return s;
}

}  // namespace

DelayArc delay_arc(const cells::Cell& c, const std::string& arc) {
  const std::string& k = c.kind;
  const std::string out = c.outputs.begin()->first;
  auto none = [&] { return Error(1807, fmt::format("{}: no delay arc '{}' for cell kind '{}'", c.netlist, arc, k)); };
  // "S" or "S->Z"
  const auto sep = arc.find("->");
  const std::string input = arc.substr(0, sep);
  if (sep != std::string::npos && arc.substr(sep + 2) != out) throw none();
  if (!c.sequential.empty()) {
    if (input.empty() || input == c.clock) return {c.clock, {}, false, out};
    // D -> Q of a latch held transparent (measured as a combinational arc).
    if (input == c.data && c.sequential == "latch") return {c.data, {{c.clock, 1}}, false, out};
    throw none();
  }
  if (k == "scl_buf" || k == "scl_buf_sf" || k == "scl_ls") {
    if (!input.empty() && input != "A") throw none();
    return {"A", {}, false, out};
  }
  if (k == "scl_inv") {
    if (!input.empty() && input != "A") throw none();
    return {"A", {}, true, out};
  }
  if (k == "scl_mux2") {
    if (input.empty() || input == "A") return {"A", {{"S", 0}, {"B", 0}}, false, out};  // data path, select steady
    if (input == "B") return {"B", {{"S", 1}, {"A", 0}}, false, out};
    // The select (lower-level) pair steers Iss between data pairs at opposite values: Z = S ? B : A.
    if (input == "S") return {"S", {{"A", 0}, {"B", 1}}, false, out};
    throw none();
  }
  if (k == "scl_xor2") {
    if (input.empty() || input == "A") return {"A", {{"B", 0}}, false, out};
    if (input == "B") return {"B", {{"A", 0}}, false, out};
    throw none();
  }
  if (k == "scl_and2") {
    if (input.empty() || input == "A") return {"A", {{"B", 1}}, false, out};
    if (input == "B") return {"B", {{"A", 1}}, false, out};
    throw none();
  }
  throw Error(1808, fmt::format("{}: no delay arc for cell kind '{}'", c.netlist, k));
}

std::string arc_name(const DelayArc& a) { return a.input + "->" + a.output; }

std::vector<DelayPoint> measure_delays(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell,
                                       const std::vector<GridPoint>& grid, double av, const DelayOptions& opt) {
  const PlaybackModel* model = opt.model;
  // The grid is planned from the sizing, not typed in; a bad point is still refused, never run.
  for (auto& g : grid)
    if (!(g.iss_a > 0) || !(g.vswing_v > 0) || !(g.cl_f >= 0))
      throw Error(1809, fmt::format("{}: fit grid point Iss={:g} A Vswing={:g} V CL={:g} F: Iss and Vswing must be positive, "
                              "CL 0 or more", cell.name, g.iss_a, g.vswing_v, g.cl_f));
  // Size every distinct (Iss, Vswing) once.
  std::vector<sizing::Target> targets;
  std::map<std::pair<double, double>, size_t> target_of;
  for (auto& g : grid) {
    auto key = std::make_pair(g.iss_a, g.vswing_v);
    if (!target_of.count(key)) {
      target_of[key] = targets.size();
      targets.push_back({g.iss_a, g.vswing_v, av});
    }
  }
  sizing::Sizer sizer(eng, corner, cell);
  auto sized = sizer.size(targets);

  std::vector<DelayPoint> pts(grid.size());
  for (size_t i = 0; i < grid.size(); ++i) {
    const auto& s = sized[target_of.at({grid[i].iss_a, grid[i].vswing_v})];
    pts[i].at = grid[i];
    pts[i].region = s.region;
    pts[i].params = s.params;
    pts[i].w_n_m = s.params.count("w_n") ? s.params.at("w_n") : 0.0;
    pts[i].iss_meas_a = s.iss_a;
    pts[i].vswing_meas_v = s.vswing_v;
    if (opt.adjust) opt.adjust(pts[i]);
  }

  const DelayArc arc = opt.arc ? *opt.arc : delay_arc(cell);
  // A sequential cell's clock arc runs on its clock; any other arc of it (D -> Q with the clock
  // held) is timed like a combinational one.
  const bool seq = !cell.sequential.empty() && arc.input == cell.clock;
  std::string inputs;
  for (auto& pin : cell.inputs) {
    if (pin == arc.input) {
      inputs += seq ? cells::clock_input(cell, pin, "t0", "tper", "tedge")
                    : cells::step_input(cell, pin, "t0", "t0+tper", "tedge");
    } else if (seq && pin == cell.data && !arc.held.count(pin)) {
      // D changes 0.2 T after the clock fell (clear of a latch's closing) and 0.3 T before the measured
      // rising edge (a flip-flop's master has settled: no setup pushout).
      inputs += cells::step_input(cell, pin, "t0+0.7*tper", "t0+1.7*tper", "tedge");
    } else {
      inputs += cells::static_input(cell, pin, arc.held.count(pin) ? arc.held.at(pin) : 0);
    }
  }
  std::string in = to_lower(arc.input);
  // The Z/Q pair by node name; an inverter's swap is in the instance's port mapping.
  std::string out = to_lower(cell.outputs.begin()->first);
  deck::Vars v = kit::corner_vars(corner);
  v.insert({{"cell", cell.name},
            {"pin", arc.input},
            {"netlist", cell.netlist},
            {"params", cells::param_line(cell, sizer.supply_v())},
            {"supplies", cells::supply_lines(cell)},
            {"inputs", inputs},
            {"instance", cells::instance_line(cell, "XDUT") + (opt.extra_lines.empty() ? "" : "\n" + opt.extra_lines)},
            {"out_p", out + "_p"},
            {"out_n", out + "_n"},
            {"playback", model ? playback_lines(in, model->subckt) : ""}});
  spice::SweepSpec base;
  base.name = "delay_" + cell.name + "_" + corner.name + (opt.arc ? "_" + arc.input : "");
  base.base_deck = deck::render_file(deck::decks_dir() + "/delay_tran.sp", v);
  // Sequential: the clock rises at t0 (setting the state), t0+T and t0+2T, and Q follows D (rises,
  // then falls). Combinational: the input rises at t0 (the operating point is the settled state
  // before it) and falls at t0+T.
  base.body = deck::render_file(deck::decks_dir() + "/delay_tran_point.control",
                                {{"vin", fmt::format("v({0}_p) - v({0}_n)", in)},
                                 {"vout", fmt::format("v({0}_p) - v({0}_n)", out)},
                                 {"out_first", arc.inverting ? "fall" : "rise"},
                                 {"in_second", seq ? "rise" : "fall"},
                                 {"out_second", arc.inverting ? "rise" : "fall"},
                                 {"times", event_times(seq)},
                                 // npn13G2: the step limited to min(ts, the limit of defaults.h): a
                                 // bare tmax above ts would loosen ngspice's own limit (ts, when below
                                 // tstop/50) in the fine pass. MOS decks render unchanged.
                                 {"tmax_let", cell.bipolar() ? fmt::format("\nlet tm = ts + ({0:g} - ts) * (ts gt {0:g})",
                                                                           defaults::kNpnTranMaxStepEdges * kEdge)
                                                             : ""},
                                 {"tran_tmax", cell.bipolar() ? " 0 $&tm" : ""},
                                 {"playback_meas",
                                  !model ? ""
                                         : fmt::format("let vmod = v(mout_p) - v(mout_n)\n"
                                                    "meas tran m_rise trig vin val=0 td=$&td1 rise=1 targ vmod val=0 "
                                                    "td=$&td1 rise=1\n"
                                                    "meas tran m_fall trig vin val=0 td=$&td2 {0}=1 targ vmod val=0 "
                                                    "td=$&td2 {0}=1\n",
                                                    seq ? "rise" : "fall")}});
  base.outputs = {"tp_in_rise", "tp_in_fall", "v_first", "v_first_early", "v_second", "v_second_early", "tper_used"};
  if (model) base.outputs.insert(base.outputs.end(), {"m_rise", "m_fall"});

  std::vector<double> tper(pts.size()), kwin(pts.size(), seq ? 30.0 : 16.0);
  // A sequential cell has half a period for its clock-to-Q edge and its master's settling.
  for (size_t i = 0; i < pts.size(); ++i) tper[i] = window_guess(pts[i]) * (seq ? 2 : 1);
  std::vector<size_t> todo(pts.size());
  for (size_t i = 0; i < pts.size(); ++i) todo[i] = i;
  std::vector<std::string> last_error(pts.size());
  for (int attempt = 0; attempt <= kRetries && !todo.empty(); ++attempt) {
    spice::SweepSpec spec = base;
    std::map<std::string, spice::SweepColumn> cols;
    auto add = [&](const std::string& k, double x, bool alter) {
      auto& c = cols[k];
      c.name = k;
      c.alter = alter;
      c.values.push_back(x);
    };
    for (size_t i : todo) {
      for (auto& [k, x] : pts[i].params) add(k, x, true);
      add("cl", pts[i].at.cl_f, true);
      add("tper", tper[i], true);
      add("kwin", kwin[i], false);
      // Step as a fraction of the delay (defaults.h): the fit's, the playback's, or the one asked.
      add("kstep", opt.kstep > 0 ? opt.kstep : model ? defaults::kDelayStepPlayback : defaults::kDelayStepFit, false);
      if (model) add("td_model", model->td_s(pts[i]), true);
    }
    for (auto& [k, c] : cols) spec.columns.push_back(c);
    spec.columns.push_back({"tedge", true, std::vector<double>(todo.size(), kEdge)});
    spec.columns.push_back({"t0", true, std::vector<double>(todo.size(), kT0)});
    auto r = eng.sweep(spec);
    std::vector<size_t> again;
    for (size_t j = 0; j < todo.size(); ++j) {
      size_t i = todo[j];
      const auto& pt = r.points[j];
      auto& d = pts[i];
      // Settled: the output switched (past half its static level) and stopped moving (less than 1 %
      // of the swing over the last tenth of each half window). Leakage of the off devices at tiny
      // Iss keeps the static levels below Vswing/2, so the level alone is no test.
      double half = d.at.vswing_v / 2, sign = arc.inverting ? -1 : 1;
      auto settled = [&](const char* v, const char* early, double s) {
        return s * pt.values.at(v) > 0.5 * half && std::abs(pt.values.at(v) - pt.values.at(early)) < 0.01 * d.at.vswing_v;
      };
      bool ok = pt.ok && settled("v_first", "v_first_early", sign) && settled("v_second", "v_second_early", -sign) &&
                pt.values.at("tp_in_rise") > 0 && pt.values.at("tp_in_fall") > 0;
      if (ok) {
        d.tp_rise_s = pt.values.at("tp_in_rise");
        d.tp_fall_s = pt.values.at("tp_in_fall");
        d.tau_s = 0.5 * (d.tp_rise_s + d.tp_fall_s);
        if (model) d.model_tau_s = 0.5 * (pt.values.at("m_rise") + pt.values.at("m_fall"));
        continue;
      }
      last_error[i] = pt.ok ? fmt::format("{}: point Iss={} Vswing={} CL={}: output not settled in a {:.3g} s window "
                                          "(v_first {:.3g} V, v_second {:.3g} V)",
                                          base.name, d.at.iss_a, d.at.vswing_v, d.at.cl_f, pt.values.at("tper_used"),
                                          pt.values.at("v_first"), pt.values.at("v_second"))
                            : pt.error;
      tper[i] *= 4;
      kwin[i] *= 2;
      again.push_back(i);
    }
    todo = again;
  }
  if (!todo.empty()) throw Error::passed(last_error[todo.front()]);
  return pts;
}

}  // namespace ebcml::fit
