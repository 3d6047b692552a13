#include "divider/spice_divider.h"

#include <cmath>

#include <fmt/format.h>

#include "char/catalog_spec.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::divider {

namespace {

// The Johnson state q1 = 1, q2 = q3 = q4 = 0 on every node of the wires (driver and load side).
std::string initial_state(const DividerNetlist& d, const DividerSetup& s) {
  auto lv = chr::pin_levels(*s.cell, s.cell->data, s.corner.vdd_v, s.bias.vswing_v);
  std::string ic;
  for (auto& w : d.wires) {
    const bool one = w.net == "q1";
    for (auto nodes : {driver_nodes(d, w.net), load_nodes(d, w.net)}) {
      ic += fmt::format(" v({})={} v({})={}", nodes.p, format_double(one ? lv.high_v : lv.low_v), nodes.n,
                        format_double(one ? lv.low_v : lv.high_v));
      if (w.res_ohm <= 0) break;  // one node pair only
    }
  }
  return ic.substr(1);
}

deck::Vars divider_vars(const DividerNetlist& d, const DividerSetup& s) {
  deck::Vars v = setup_vars(s);
  v["instances"] = spice_instances(d);
  v["wires"] = spice_wires(d);
  v["ic"] = initial_state(d, s);
  return v;
}

}  // namespace

spice::SweepSpec fmax_sweep(const std::string& name, const std::string& base_deck, const DividerNetlist& d,
                            double t_hi_s, double t_lo_s, double max_step_s, const FmaxCheck& c) {
  deck::Vars v;
  v["half_tol"] = format_double(c.half_tol);
  v["period_tol"] = format_double(c.period_tol);
  v["duty_pct"] = format_double(100 * c.half_tol / 4);
  std::string outputs, phases;
  for (auto& w : d.wires) {
    auto n = driver_nodes(d, w.net);
    outputs += deck::render_file(deck::decks_dir() + "/divider_fmax_output.control",
                                 {{"tag", w.net}, {"q_p", n.p}, {"q_n", n.n}, {"half_tol", v["half_tol"]},
                                  {"period_tol", v["period_tol"]}});
  }
  // Johnson order: q1 -> q2 -> q3 -> q4 -> !q1, tper/2 apart.
  for (auto [a, b, dir] : {std::tuple{"q1", "q2", "rise"}, std::tuple{"q2", "q3", "rise"},
                           std::tuple{"q3", "q4", "rise"}, std::tuple{"q4", "q1", "fall"}})
    phases += deck::render_file(deck::decks_dir() + "/divider_fmax_phase.control",
                                {{"a", a}, {"b", b}, {"b_dir", dir}});
  v["outputs"] = outputs;
  v["phases"] = phases;
  spice::SweepSpec sp;
  sp.name = name;
  sp.base_deck = base_deck;
  sp.body = deck::render_file(deck::decks_dir() + "/divider_fmax.control", v);
  sp.outputs = {"ebc_t_pass", "ebc_t_fail", "ebc_ok_hi", "ebc_ok_lo", "ebc_amp_v", "ebc_ntran"};
  sp.columns = {{"t_hi", false, {t_hi_s}},
                {"t_lo", false, {t_lo_s}},
                {"nwarm", false, {double(c.nwarm)}},
                {"ncheck", false, {double(c.ncheck)}},
                {"tstep", false, {max_step_s}},
                {"res", false, {c.rel_resolution}}};
  return sp;
}

FmaxResult fmax_result(const spice::SweepPoint& p, const std::string& where, double t_hi_s, double t_lo_s,
                       const FmaxCheck& c) {
  if (!p.ok) throw Error::passed(p.error);
  // ebc_ok_*: 1 when the trial divided by 4 (decks/divider_fmax.control), 0 when not.
  if (spice::point_value(p, "ebc_ok_hi", where) < 0.5)  // gate: divider.fmax_pass_guess
    throw Error(3211, fmt::format("{}: the divider does not divide by 4 at the passing guess {} ps", where,
                                  format_double(t_hi_s * 1e12)));
  if (spice::point_value(p, "ebc_ok_lo", where) > 0.5)  // gate: divider.fmax_fail_guess
    throw Error(3212, fmt::format("{}: the divider still divides by 4 at the failing guess {} ps", where,
                                  format_double(t_lo_s * 1e12)));
  FmaxResult f;
  f.t_pass_s = spice::point_value(p, "ebc_t_pass", where);
  f.t_fail_s = spice::point_value(p, "ebc_t_fail", where);
  f.amp_v = spice::point_value(p, "ebc_amp_v", where);
  f.transients = static_cast<int>(std::lround(spice::point_value(p, "ebc_ntran", where)));
  // The slack: the session prints the bracket's ends with 6 digits.
  if ((f.t_pass_s - f.t_fail_s) / f.t_pass_s > c.rel_resolution * 1.0001)  // gate: divider.fmax_bracket
    throw Error(3213, fmt::format("{}: bisection stopped at {} / {} ps without reaching the resolution", where,
                                  format_double(f.t_fail_s * 1e12), format_double(f.t_pass_s * 1e12)));
  return f;
}

FmaxResult spice_fmax(spice::Engine& eng, const DividerNetlist& d, const DividerSetup& s, double t_hi_s, double t_lo_s,
                      const FmaxCheck& c) {
  const std::string tpl = deck::decks_dir() + "/divider.sp";
  const auto sp = fmax_sweep(fmt::format("divider_fmax_{}_{}", s.cell->name, s.corner.name),
                             deck::render_file(tpl, divider_vars(d, s)), d, t_hi_s, t_lo_s, s.max_step_s, c);
  auto r = eng.sweep(sp);
  return fmax_result(r.points.at(0), fmt::format("{} [{}]", tpl, sp.name), t_hi_s, t_lo_s, c);
}

void check_path_delay(double delay_s, double tper_s, const std::string& where) {
  const bool positive = delay_s > 0;      // gate: divider.path_positive
  const bool in_period = delay_s <= tper_s;  // gate: divider.path_period
  if (!positive || !in_period)
    throw Error(3215, fmt::format("{}: path delay {} ps is outside (0, tper = {} ps)", where, format_double(delay_s * 1e12),
                                  format_double(tper_s * 1e12)));
}

void check_power(double power_w, const std::string& where) {
  if (!(power_w > 0))  // gate: divider.power_positive
    throw Error(3214, fmt::format("{}: average supply power {} W is not positive", where, format_double(power_w)));
}

double spice_power_w(spice::Engine& eng, const DividerNetlist& d, const DividerSetup& s, double tper_s, int nwarm,
                     int ncheck) {
  deck::Vars v = divider_vars(d, s);
  const std::string tpl = deck::decks_dir() + "/divider.sp";
  spice::SweepSpec sp;
  sp.name = fmt::format("divider_power_{}_{}", s.cell->name, s.corner.name);
  sp.base_deck = deck::render_file(tpl, v);
  sp.body = deck::render_file(deck::decks_dir() + "/divider_power.control", v);
  sp.outputs = {"ebc_power_w"};
  sp.columns = {{"tper", true, {tper_s}},
                {"nwarm", false, {double(nwarm)}},
                {"ncheck", false, {double(ncheck)}},
                {"tstep", false, {s.max_step_s}}};
  auto r = eng.sweep(sp);
  const auto& p = r.points.at(0);
  const std::string where = fmt::format("{} [{}]", tpl, sp.name);
  if (!p.ok) throw Error::passed(p.error);
  const double w = spice::point_value(p, "ebc_power_w", where);
  check_power(w, where);
  return w;
}

PathResult spice_path(spice::Engine& eng, const DividerNetlist& d, const DividerSetup& s, const PathEnds& pe,
                      double tper_s, int nwarm, int occurrences) {
  deck::Vars v = divider_vars(d, s);
  auto ck = load_nodes(d, d.latch(pe.start_inst).ck_net);
  auto dn = load_nodes(d, d.latch(pe.end_inst).d_net);
  v["ck_p"] = ck.p;
  v["ck_n"] = ck.n;
  v["d_p"] = dn.p;
  v["d_n"] = dn.n;
  v["ck_dir"] = pe.ck_rise ? "rise" : "fall";
  v["d_dir"] = pe.d_rise ? "rise" : "fall";
  v["n"] = std::to_string(occurrences);
  const std::string tpl = deck::decks_dir() + "/divider.sp";
  spice::SweepSpec sp;
  sp.name = fmt::format("divider_path_{}_{}_{}_{}", s.cell->name, s.corner.name, pe.start_inst, pe.end_inst);
  sp.base_deck = deck::render_file(tpl, v);
  sp.body = deck::render_file(deck::decks_dir() + "/divider_path.control", v);
  sp.outputs = {"ebc_path_s", "ebc_spread_s"};
  sp.columns = {{"tper", true, {tper_s}}, {"nwarm", false, {double(nwarm)}}, {"tstep", false, {s.max_step_s}}};
  auto r = eng.sweep(sp);
  const auto& p = r.points.at(0);
  const std::string where = fmt::format("{} [{}]", tpl, sp.name);
  if (!p.ok) throw Error::passed(p.error);
  PathResult out;
  out.delay_s = spice::point_value(p, "ebc_path_s", where);
  out.spread_s = spice::point_value(p, "ebc_spread_s", where);
  out.occurrences = occurrences;
  check_path_delay(out.delay_s, tper_s, where);
  return out;
}

}  // namespace ebcml::divider
