// Clock-to-output of a latch or flip-flop (decks/xcheck/clock_to_q.sp).
#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "defaults.h"
#include "util/error.h"
#include "util/text.h"
#include "xcheck/measure.h"
#include "xcheck/stimulus.h"

namespace ebcml::xcheck {


namespace {

// Times of the clock-to-output deck (s). A latch (transparent at CK = 1) is closed by a fast edge at
// tc0, holding the old value; its data moves to the new value 70 ps later; it opens with the edge under
// test a settle time after tc0. A flip-flop captures the old value at tc0 (fast), its master opens a
// settle time later (fast falling edge) while the data ramps to the new value, ending with that edge;
// the capture edge under test begins a settle time after that. This is the history of the library's
// CK->Q tables (the hold before a latch's opening edge moves its CK->Q: issue 22).
struct C2qLayout {
  double tc0 = 0, tdata = 0, tedge = 0, ramp = 0, settle = 0;
  double tb = 0, tw = 0, tclose = 0, tend = 0, tstop = 0;
};

constexpr double kC2qFastEdge_s = defaults::kXcheckFastEdge_s;  // full ramp of the edges that set the state up

// Largest step: a fortieth of the fastest ramp or of the output's R_D x CL (R_D ~ 2 kOhm at most:
// header), at least 0.2 ps; at most 10 ps (npn13G2 cells 2 ps: their edges are ten times faster).
double c2q_max_step_s(const Bench& b, double fastest_ramp_s, double cl_f) {
  const double top = b.cell->bipolar() ? 2e-12 : 10e-12;
  return std::clamp(std::max(fastest_ramp_s, 2e3 * cl_f) / 40, 0.2e-12, top);
}

C2qLayout c2q_layout(const Bench& b, bool latch, double tck_s, double cl_f) {
  C2qLayout l;
  l.settle = b.settle_s(cl_f);
  l.ramp = tck_s / 0.6;
  l.tc0 = 20e-12 + kC2qFastEdge_s;
  if (latch) {
    l.tdata = l.tc0 + 70e-12;
    l.tedge = l.tc0 + l.settle + l.ramp / 2;
  } else {
    l.tdata = l.tc0 + l.settle + kC2qFastEdge_s / 2;  // with the master's opening edge
    l.tedge = l.tdata + kC2qFastEdge_s / 2 + l.settle + l.ramp / 2;
  }
  l.tb = l.tedge - l.ramp / 2 - 1e-12;
  l.tw = l.tb + l.ramp + l.settle;
  // A latch closes again right after the window (the same ramp), a flip-flop's clock stays high. The
  // new level is read two settle times after the latch's closing edge or the flip-flop's capture edge,
  // where the library read it: a held level still sinks by ~0.2 % of the swing per ns after one settle
  // time (scl_dlatch_r at tt: 301.3 -> 300.1 mV from 1 to 2 ns after closing), which moves a 20-80 %
  // transition of ~150 ps by ~0.5 %.
  l.tclose = l.tw + 1e-12 + l.ramp / 2;
  l.tend = (latch ? l.tclose : l.tedge) + l.ramp / 2 + 2 * l.settle;
  l.tstop = l.tend + 2e-12;
  return l;
}

std::string c2q_history_text(bool latch, const C2qLayout& l) {
  if (latch)
    return fmt::format(
        "* a latch transparent at CK = 1, on the old data since t = 0 (DC operating point), closed by a fast\n"
        "* edge ({} s) centred at {:.6g} s; its data moves to the new value at {:.6g} s (the same fast ramp); it\n"
        "* holds for a settle time ({:.6g} s, from the closing edge's centre to the start of the opening ramp)\n"
        "* before the opening edge under test; a settle time after that the latch closes again (the same\n"
        "* ramp), and its new level is read, held, two settle times after that.",
        kC2qFastEdge_s, l.tc0, l.tdata, l.settle);
  return fmt::format(
      "* a flip-flop that captures the old data at {:.6g} s (fast edge, {} s); its master opens by a fast\n"
      "* falling edge centred at {:.6g} s, over which the data ramps to the new value; the capture edge under\n"
      "* test begins a settle time ({:.6g} s) after that edge has ended; the new level is read two settle\n"
      "* times after the capture edge.",
      l.tc0, kC2qFastEdge_s, l.tdata, l.settle);
}

}  // namespace

Edge measure_clock_to_q(spice::Engine& eng, const Bench& b, const std::string& output, int q_new, const ArcPoint& pt) {
  const bool latch = is_latch(b);
  const int d_new = stored_for(b, output, q_new), d_old = 1 - d_new;
  const C2qLayout l = c2q_layout(b, latch, pt.tin_s, pt.cl_f);
  const std::string ck = b.cell->clock, d = b.cell->data;
  // Clock: a latch starts open, closes at tc0, opens (the edge under test), closes again after the
  // window; a flip-flop starts low, captures at tc0, its master opens at tdata (the data ramps with
  // that edge), then the capture edge under test.
  const int ck_from = latch ? 1 : 0;
  const std::vector<Ramp> ck_ramps =
      latch ? std::vector<Ramp>{{l.tc0, kC2qFastEdge_s, 0}, {l.tedge, l.ramp, 1}, {l.tclose, l.ramp, 0}}
            : std::vector<Ramp>{{l.tc0, kC2qFastEdge_s, 1}, {l.tdata, kC2qFastEdge_s, 0}, {l.tedge, l.ramp, 1}};
  const std::vector<Ramp> d_ramps = {{l.tdata, kC2qFastEdge_s, d_new}};
  deck::Vars v = b.vars();
  v["cell"] = b.cell->name;
  v["kind"] = latch ? "latch, opening edge" : "flip-flop, capture edge";
  v["output"] = output;
  v["history"] = c2q_history_text(latch, l);
  v["ramp"] = fmt::format("{:.6g}", l.ramp);
  v["tck"] = fmt::format("{:.6g}", pt.tin_s);
  v["tedge"] = fmt::format("{:.12g}", l.tedge);
  v["cl"] = fmt::format("{:.6g}", pt.cl_f);
  v["sources"] = pair_sources(b, ck, ck_from, ck_ramps) + pair_sources(b, d, d_old, d_ramps);
  v["loads"] = load_lines(b, pt.cl_f);
  v["q_p"] = to_lower(output) + "_p";
  v["q_n"] = to_lower(output) + "_n";
  v["tstop"] = fmt::format("{:.12g}", l.tstop);
  v["tb"] = fmt::format("{:.12g}", l.tb);
  v["tb_early"] = fmt::format("{:.12g}", l.tb - l.settle / 4);
  v["tend"] = fmt::format("{:.12g}", l.tend);
  v["tend_early"] = fmt::format("{:.12g}", l.tend - l.settle / 4);
  v["tw"] = fmt::format("{:.12g}", l.tw);
  v["min_step"] = fmt::format("{:.6g}", 0.5 * b.vswing_v);
  const std::string tpl = deck::decks_dir() + "/xcheck/clock_to_q.sp";
  const std::string name = fmt::format("xcheck_c2q[{}]", b.cell->name);
  const auto m = run_stepped(eng, tpl, v, c2q_max_step_s(b, l.ramp, pt.cl_f), name);
  auto val = [&](const std::string& k) { return value(m, k, tpl); };

  const double o0 = val("xk_old"), o1 = val("xk_new"), sw = o1 - o0;
  const std::string where = fmt::format("{} [{} {} to {}, {:.6g} ps, {:.6g} fF]", tpl, b.cell->name, output, q_new,
                                        pt.tin_s * 1e12, pt.cl_f * 1e15);
  // Settled before the edge and at the end: no move by 1 % of the swing over a quarter settle time.
  if (std::abs(o0 - val("xk_old_early")) > 0.01 * b.vswing_v || std::abs(o1 - val("xk_new_early")) > 0.01 * b.vswing_v)
    throw Error(4089, fmt::format("{}: output not settled (before the edge {} V, a quarter settle time earlier {} V; at "
                                  "the end {} V, a quarter settle time earlier {} V)",
                                  where, format_double(o0), format_double(val("xk_old_early")), format_double(o1),
                                  format_double(val("xk_new_early"))));
  Edge e;
  if (val("xk_switched") < 0.5) return e;
  e.out_dir = sw > 0 ? 1 : -1;
  e.delay_s = val("xk_t_q") - val("xk_t_ck");
  e.transition_s = val("xk_t80") - val("xk_t20");
  // Internal energy (header): the supply energy over [tb, tw] less the old level's static power up to
  // the output's crossing and the new level's after it, less 1/2 CL Vsup^2.
  const double span = l.tw - l.tb, tx = std::clamp(val("xk_t_q") - l.tb, 0.0, span);
  e.energy_j = val("xk_supply_j") - val("xk_pwr_before") * tx - val("xk_pwr_after") * (span - tx) -
               0.5 * pt.cl_f * b.vsup_v * b.vsup_v;
  return e;
}

}  // namespace ebcml::xcheck
