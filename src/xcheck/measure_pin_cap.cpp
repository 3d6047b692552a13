// Input capacitance of one pin per side, from the check's own deck decks/xcheck/pin_cap.sp: the
// charge the ideal driver delivers into the pin's P side over the pin's own ramp, over that side's
// voltage step.
//
// The other inputs are held where the pin moves the output (the Miller charge of a switching output
// is part of what a driver sees), as the library's table does (its header: "charge into the pin's P
// side over the input ramp / its voltage step, median over the grid", each pin in a state where its
// arc is sensitised):
//   - combinational cells: the first state, counting the other inputs as a binary number in the
//     cell's pin order (cells.yaml), in which the pin changes the output's function;
//   - a latch's D: its enable CK held at 1 (transparent); a flip-flop's D: CK held at 0 (its master,
//     which D drives, transparent);
//   - CK of a latch or flip-flop: D held at 0 and 0 stored (the output does not move at the clock
//     edge: the charge a clock net sees every cycle while the data stays; the library's deck, whose
//     DC operating point falls to the stored value its data favours, measured the same).
// A sequential cell's storing pairs (the output; a flip-flop's master M too) start at D's value
// before the edge, held there while the operating point is solved and let go before the ramp.
#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "char/logic_function.h"
#include "util/error.h"
#include "util/text.h"
#include "xcheck/measure.h"
#include "xcheck/stimulus.h"

namespace ebcml::xcheck {

namespace {

constexpr double kPinCapRampFraction = 0.6;  // a 20-80 % transition t is a full linear ramp of t / 0.6
constexpr double kPinCapStart_s = 20e-12;    // the flat operating point before the ramp
constexpr double kRelease_s = 5e-12;   // a stored value's forcing fades out from 5 to 10 ps

// The held state of the other inputs (see the file's comment).
std::map<std::string, int> cap_state(const Bench& b, const std::string& pin) {
  const auto& c = *b.cell;
  std::map<std::string, int> s;
  if (!c.sequential.empty()) {
    for (auto& p : c.inputs)
      if (p != pin) s[p] = 0;
    if (pin == c.data) s[c.clock] = c.sequential == "latch" ? 1 : 0;
    return s;
  }
  std::vector<std::string> others;
  for (auto& p : c.inputs)
    if (p != pin) others.push_back(p);
  const std::string where = fmt::format("{} cell {}", c.netlist, c.name);
  for (unsigned m = 0; m < (1u << others.size()); ++m) {
    for (size_t k = 0; k < others.size(); ++k) s[others[k]] = (m >> k) & 1u;
    std::map<std::string, bool> state;
    for (auto& [p, v] : s) state[p] = v != 0;
    for (auto& [out, fn] : c.outputs)
      if (chr::sense_in_state(chr::LogicFunction(fn, where), pin, state) != 0) return s;
  }
  throw Error(4049, fmt::format("{}: input {} moves no output in any state", where, pin));
}

// Lines that hold a sequential cell's storing pairs at value q during the operating point and let go
// before the ramp (see decks/xcheck/pin_cap.sp): the output pair, and a flip-flop's master pair
// (netlist nodes M_P/M_N of cells/*dff*.sp), each at its stated level +-Vswing/2 through a forcing
// conductance 25 / R_D (above the regenerative pair's negative conductance), faded out by VXHOLD.
std::string forcing_lines(const Bench& b, int q) {
  if (b.cell->sequential.empty()) return "* combinational: nothing stored";
  const double r_force_ohm = b.vswing_v / (2 * b.iss_a) / 25, target_v = (q ? 0.5 : -0.5) * b.vswing_v;
  std::string s = fmt::format("VXHOLD xhold 0 pwl(0 1 {:.6g} 1 {:.6g} 0)\n", kRelease_s, 2 * kRelease_s);
  auto force = [&](const std::string& name, const std::string& p, const std::string& n) {
    return fmt::format("BXF_{0} {1} {2} I = v(xhold) * (v({1}) - v({2}) - ({3:.6g})) / {4:.6g}\n", name, p, n, target_v,
                       r_force_ohm);
  };
  for (auto& [out, fn] : b.cell->outputs) s += force(out, to_lower(out) + "_p", to_lower(out) + "_n");
  if (b.cell->sequential == "ff") {
    require_master_pair(b);
    s += force("M", "xdut.m_p", "xdut.m_n");
  }
  return s;
}

// The value a sequential cell stores before the ramp: D's (D's own old level when D is the pin).
int stored_value(const Bench& b, const std::string& pin, bool rise, const std::map<std::string, int>& state) {
  if (b.cell->sequential.empty()) return 0;
  if (pin == b.cell->data) return rise ? 0 : 1;
  return state.at(b.cell->data);
}

deck::Vars cap_vars(const Bench& b, const std::string& pin, bool rise, const ArcPoint& pt, int stored, double tmax) {
  deck::Vars v = b.vars();
  std::string text;
  const std::string held = held_lines(b, cap_state(b, pin), pin, text);
  v["held"] = held.empty() ? "* no other input" : held;
  v["state"] = text;
  v["cell"] = b.cell->name;
  v["pin"] = pin;
  v["edge"] = rise ? "rising" : "falling";
  edge_vars(v, b, pin, rise);
  v["loads"] = load_lines(b, pt.cl_f);
  v["forcing"] = forcing_lines(b, stored);
  v["out_p"] = to_lower(first_output(b)) + "_p";
  v["out_n"] = to_lower(first_output(b)) + "_n";
  const double t_b = kPinCapStart_s + pt.tin_s / kPinCapRampFraction;
  v["t_a"] = fmt::format("{:.12g}", kPinCapStart_s);
  v["t_b"] = fmt::format("{:.12g}", t_b);
  v["tstop"] = fmt::format("{:.12g}", t_b + 4 * tmax);
  v["tstep"] = fmt::format("{:.6g}", tmax);
  v["tmax"] = fmt::format("{:.6g}", tmax);
  return v;
}

}  // namespace

double measure_pin_cap(spice::Engine& eng, const Bench& b, const std::string& pin, bool rise, const ArcPoint& pt) {
  const int stored = stored_value(b, pin, rise, cap_state(b, pin));
  // A hundredth of the ramp: the charge is the integral of a current that follows the ramp's slope
  // (a quarter of this step moved the sample libraries' values by at most 0.08 %).
  const double tmax = std::clamp(pt.tin_s / kPinCapRampFraction / 100, 0.02e-12, 10e-12);
  const deck::Vars v = cap_vars(b, pin, rise, pt, stored, tmax);
  const std::string tpl = deck::decks_dir() + "/xcheck/pin_cap.sp";
  const auto m = eng.measure(deck::render_file(tpl, v), fmt::format("xcheck_pin_cap[{}]", b.cell->name));
  const std::string where = fmt::format("{} [{} {} {}, {:.6g} ps, {:.6g} fF]", tpl, b.cell->name, pin, v.at("edge"),
                                        pt.tin_s * 1e12, pt.cl_f * 1e15);
  const double out_a = value(m, "xp_out_a", where);
  if (!b.cell->sequential.empty() && out_a * (stored ? 1.0 : -1.0) < b.vswing_v / 4)
    throw Error(4061, fmt::format("{}: the output starts at {} V, not at stored value {} (the operating point fell "
                                  "elsewhere)",
                                  where, format_double(out_a), stored));
  const double step_v = std::stod(v.at("in_p1")) - std::stod(v.at("in_p0"));
  const double dv = value(m, "xp_v_b", where) - value(m, "xp_v_a", where);
  if (std::abs(dv - step_v) > 0.01 * std::abs(step_v))
    throw Error(4051, fmt::format("{}: the pin's P side moved by {} V, not by its step {} V", where, format_double(dv),
                                  format_double(step_v)));
  return value(m, "xp_charge", where) / dv;
}

}  // namespace ebcml::xcheck
