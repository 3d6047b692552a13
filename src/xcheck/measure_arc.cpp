// One output edge of a combinational arc, or of a latch's transparent D->Q (its enable held at 1 by
// the caller's state), from the check's own deck decks/xcheck/arc_edge.sp: one transient per input
// edge, starting from the DC operating point of the level before it.
#include <algorithm>
#include <cmath>
#include <limits>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"
#include "xcheck/measure.h"
#include "xcheck/stimulus.h"

namespace ebcml::xcheck {

namespace {

constexpr double kRampFraction = 0.6;  // a 20-80 % transition t is a full linear ramp of t / 0.6
constexpr double kStart_s = 20e-12;    // the flat operating point before the ramp

// Largest time step: a thirtieth of the input ramp or of the output's R_D x CL, whichever is longer,
// within 0.25 ps .. 10 ps; npn13G2 cells at most 2 ps (their edges are ten times faster). Measured on
// the sample libraries (5 points of every arc, tt and ss): a quarter of this step moved delays by at
// most 0.084 ps (0.07 %), transitions by 0.14 ps (0.05 %) and energies by 0.016 fJ.
double max_step_s(const Bench& b, double ramp_s, double cl_f) {
  const double rd_ohm = b.rd_ohm();
  const double top = b.cell->bipolar() ? 2e-12 : 10e-12;
  return std::clamp(std::max(ramp_s, rd_ohm * cl_f) / 30, 0.25e-12, top);
}

// The times of one edge's run (s): the ramp from t_a to t_b, the window's end t_end.
struct Layout {
  double t_a = 0, t_b = 0, t_end = 0, settle = 0, tmax = 0;
};

Layout layout(const Bench& b, const ArcPoint& pt, double windows) {
  Layout l;
  const double ramp_s = pt.tin_s / kRampFraction;
  // The library's settle window (header): the npn13G2 cell's energy depends on it, its self-heating
  // drifting the static current over nanoseconds; the deck verifies that the output has settled.
  l.settle = windows * b.settle_s(pt.cl_f);
  l.t_a = kStart_s;
  l.t_b = l.t_a + ramp_s;
  l.t_end = l.t_b + l.settle;
  l.tmax = max_step_s(b, ramp_s, pt.cl_f);
  return l;
}

// The swing an edge made (its levels before and after), or the stated one where the output stayed.
double swing_of(const Bench& b, const std::map<std::string, double>& m, const std::string& where) {
  const double a = value(m, "xa_lvl_a", where), e = value(m, "xa_lvl_e", where);
  return (a < 0) != (e < 0) ? std::abs(e - a) : b.vswing_v;
}

deck::Vars arc_vars(const Bench& b, const std::string& related, const std::string& output,
                    const std::map<std::string, int>& state, bool in_rise, const ArcPoint& pt, const Layout& l) {
  deck::Vars v = b.vars();
  std::string state_text;
  v["held"] = held_lines(b, state, related, state_text);
  v["state"] = state_text;
  v["cell"] = b.cell->name;
  v["related"] = related;
  v["output"] = output;
  v["edge"] = in_rise ? "rising" : "falling";
  edge_vars(v, b, related, in_rise);
  v["out_p"] = to_lower(output) + "_p";
  v["out_n"] = to_lower(output) + "_n";
  v["loads"] = load_lines(b, pt.cl_f);
  v["t_a"] = fmt::format("{:.12g}", l.t_a);
  v["t_b"] = fmt::format("{:.12g}", l.t_b);
  v["t_end"] = fmt::format("{:.12g}", l.t_end);
  v["t_quarter"] = fmt::format("{:.12g}", l.t_end - l.settle / 4);
  // a little past the window's end: a find at exactly tstop can fall outside the computed interval
  v["tstop"] = fmt::format("{:.12g}", l.t_end + 2 * l.tmax);
  v["tstep"] = fmt::format("{:.6g}", l.tmax);
  v["tmax"] = fmt::format("{:.6g}", l.tmax);
  return v;
}

}  // namespace

Edge measure_arc_edge(spice::Engine& eng, const Bench& b, const std::string& related, const std::string& output,
                      const std::map<std::string, int>& state, bool in_rise, const ArcPoint& pt) {
  if (!b.cell->outputs.count(output))
    throw Error(4046, fmt::format("{}: cell {} has no output {}", b.lib_path, b.cell->name, output));
  const std::string tpl = deck::decks_dir() + "/xcheck/arc_edge.sp";
  // The library's settle window first; where the output still moves by 1 % of its swing over the
  // window's last quarter (scl_dlatch_p D->Q at ss, 5 ps, 0 fF: 8 mV of 0.6 V), twice and four times
  // as long: the levels the transition is read between must have settled.
  Layout l;
  std::map<std::string, double> m;
  std::string where;
  for (double windows : {1.0, 2.0, 4.0}) {
    l = layout(b, pt, windows);
    const deck::Vars v = arc_vars(b, related, output, state, in_rise, pt, l);
    m = eng.measure(deck::render_file(tpl, v), fmt::format("xcheck_arc_edge[{}]", b.cell->name));
    where = fmt::format("{} [{} {}->{} {} {}, {:.6g} ps, {:.6g} fF]", tpl, b.cell->name, related, output, v.at("edge"),
                        v.at("state"), pt.tin_s * 1e12, pt.cl_f * 1e15);
    if (value(m, "xa_creep", where) <= 0.01 * swing_of(b, m, where)) break;
    if (windows == 4.0)
      throw Error(4047, fmt::format("{}: output {} still moves by {} V over the last quarter of a {} ns settle time "
                                    "(1 % of the swing is {} V)",
                                    where, output, format_double(value(m, "xa_creep", where)),
                                    format_double(l.settle * 1e9), format_double(0.01 * swing_of(b, m, where))));
  }
  auto val = [&](const char* k) { return value(m, k, where); };
  const double lvl_a = val("xa_lvl_a"), lvl_e = val("xa_lvl_e");
  const bool moved = (lvl_a < 0) != (lvl_e < 0);
  Edge e;
  e.delay_s = e.transition_s = std::numeric_limits<double>::quiet_NaN();
  // The static power is the old level's until the output crosses (the input's crossing where the
  // output stays), the new level's after.
  double t_x = val("xa_t_in");
  if (moved) {
    e.out_dir = lvl_e > lvl_a ? 1 : -1;
    t_x = val("xa_t_out");
    e.delay_s = t_x - val("xa_t_in");
    e.transition_s = std::abs(val("xa_t_80") - val("xa_t_20"));
  }
  const double span = l.t_end - l.t_a, before = std::clamp(t_x - l.t_a, 0.0, span);
  e.energy_j = val("xa_e_win") - val("xa_p_a") * before - val("xa_p_e") * (span - before) -
               0.5 * pt.cl_f * b.vsup_v * b.vsup_v;
  return e;
}

}  // namespace ebcml::xcheck
