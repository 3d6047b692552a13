// Setup and hold of a latch's or flip-flop's data pin (decks/xcheck/constraint.sp): both criteria of
// the library header by bisection inside one ngspice session.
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

constexpr double kConstraintFastEdge_s = defaults::kXcheckFastEdge_s;  // full ramp of the edges that set the state up
constexpr double kConstraintUnit_s = defaults::kXcheckBisectionUnit_s;  // the bisection's unit: its final bracket

// Time layout (s). Clock: a latch (transparent at 1) starts open and closes at tc0, a flip-flop
// starts low and captures at tc0; the clock returns at tr0 (a latch opens, a flip-flop's master
// opens), both fast; the edge under test (a latch's closing, a flip-flop's capture edge) is centred at
// tc1. Data: level a from the start, b from tmid (fast), c after the edge under test at tc1 + offset.
// Every event is a settle time (header) from the next; offsets up to +-span keep the data edge a settle
// time clear of the clock's ramp.
struct ConstraintLayout {
  double settle = 0, tckf = 0, tdf = 0, span = 0;
  double tc0 = 0, tmid = 0, tr0 = 0, tc1 = 0, tend = 0;
};

ConstraintLayout constraint_layout(const Bench& b, double tck_s, double tdat_s) {
  ConstraintLayout l;
  l.settle = b.settle_s(b.constraint_load_f);
  l.tckf = tck_s / 0.6;
  l.tdf = tdat_s / 0.6;
  l.span = l.settle + l.tckf / 2 + l.tdf / 2;
  l.tc0 = 20e-12 + kConstraintFastEdge_s;
  l.tmid = l.tc0 + l.settle / 2;
  l.tr0 = l.tc0 + l.settle + kConstraintFastEdge_s / 2;
  // The far-early data edge begins 50 ps after the tmid edge has ended.
  l.tc1 = std::max(l.tr0 + kConstraintFastEdge_s / 2 + l.settle + l.tckf / 2, l.tmid + kConstraintFastEdge_s / 2 + 50e-12 + l.tdf / 2 + l.span);
  l.tend = l.tc1 + l.span + l.tdf / 2 + l.settle;
  return l;
}

std::string constraint_history_text(bool latch, const ConstraintLayout& l, int a, int b, int c) {
  return fmt::format(
      "* {} at {:.6g} s, returns at {:.6g} s ({}); the edge under test ({}) centred at {:.6g} s.\n"
      "* D = {} from the start, {} from {:.6g} s, {} after the data edge under test; the run ends at {:.6g} s.",
      latch ? "CK = 1 (transparent) at the start, closes" : "CK = 0 at the start, captures", l.tc0, l.tr0,
      latch ? "the latch opens" : "the master opens", latch ? "closing" : "capture", l.tc1, a, b, l.tmid, c, l.tend);
}

}  // namespace

Constraint measure_constraint(spice::Engine& eng, const Bench& b, bool setup, bool data_rise, double t_clock_s,
                              double t_data_s) {
  const bool latch = is_latch(b);
  const bool latch_hold = latch && !setup;
  const ConstraintLayout l = constraint_layout(b, t_clock_s, t_data_s);
  const int r = data_rise ? 1 : 0;
  // Setup: the data is !r up to the edge under test, r after it (the output must take r). Hold: the
  // state is r, the data !r from tmid (the edge under test must store it), r again after the edge.
  const int da = setup ? 1 - r : r, db = 1 - r, dc = r;
  const std::string ck = b.cell->clock, d = b.cell->data, q = first_output(b);
  const int ck0 = latch ? 1 : 0;
  const std::vector<Ramp> ck_ramps = {
      {l.tc0, kConstraintFastEdge_s, 1 - ck0}, {l.tr0, kConstraintFastEdge_s, ck0}, {l.tc1, l.tckf, 1 - ck0}};
  // The data source by hand: its last edge moves with the parameter xo.
  std::string dsrc;
  for (char side : {'p', 'n'}) {
    auto lv = [&](int x) { return fmt::format("{:.6g}", pin_v(b, d, side, x)); };
    dsrc += fmt::format("V{0}_{1} {2}_{3} 0 pwl(0 {4} {5} {4} {6} {7} {{{8}+xo}} {7} {{{9}+xo}} {10})\n", d,
                        side == 'p' ? 'P' : 'N', to_lower(d), side, lv(da), time_text(l.tmid - kConstraintFastEdge_s / 2),
                        time_text(l.tmid + kConstraintFastEdge_s / 2), lv(db), time_text(l.tc1 - l.tdf / 2), time_text(l.tc1 + l.tdf / 2), lv(dc));
  }
  const long k_span = static_cast<long>(std::floor(l.span / kConstraintUnit_s));
  const long k_pass = setup ? -k_span : k_span, k_fail = -k_pass;
  const double tbefore =
      (latch && setup ? std::min(l.tc1 - l.tckf / 2, l.tc1 - l.span - l.tdf / 2) : l.tc1 - l.tckf / 2) - 1e-12;

  deck::Vars v = b.vars();
  v["cell"] = b.cell->name;
  v["check"] = setup ? "setup" : "hold";
  v["data"] = d;
  v["clock"] = ck;
  v["kind"] = latch ? "latch, closing edge" : "flip-flop, capture edge";
  v["data_edge"] = data_rise ? "rising" : "falling";
  v["tck"] = fmt::format("{:.6g}", t_clock_s);
  v["tdat"] = fmt::format("{:.6g}", t_data_s);
  v["cl"] = fmt::format("{:.6g}", b.constraint_load_f);
  v["tfast"] = fmt::format("{:.6g}", kConstraintFastEdge_s);
  v["history"] = constraint_history_text(latch, l, da, db, dc);
  v["tedge"] = time_text(l.tc1);
  v["unit_s"] = fmt::format("{:.6g}", kConstraintUnit_s);
  v["sources"] = pair_sources(b, ck, ck0, ck_ramps) + dsrc;
  v["loads"] = load_lines(b, b.constraint_load_f);
  v["q_p"] = to_lower(q) + "_p";
  v["q_n"] = to_lower(q) + "_n";
  v["criteria"] = latch_hold ? "the held output ends within 0.1 of the swing of its level; its disturbance after the "
                               "closing edge exceeds the reference run's by at most 0.1 of the swing"
                  : latch    ? "the output ends at 0.9 of its new level or beyond; it crosses 50 % by the data edge's "
                               "centre plus 1.1 x the reference D->Q"
                             : "the output ends at 0.9 of its new level or beyond; it crosses 50 % by the clock "
                               "edge's centre plus 1.1 x the reference CK->Q";
  v["k_pass"] = std::to_string(k_pass);
  v["k_fail"] = std::to_string(k_fail);
  v["tstop"] = time_text(l.tend + 2e-12);
  v["tbefore"] = time_text(tbefore);
  v["tend"] = time_text(l.tend);
  v["min_step"] = fmt::format("{:.6g}", 0.5 * b.vswing_v);  // a full switch moves the output by more
  v["latch_hold"] = latch_hold ? "1" : "0";
  v["t_trigger"] = time_text(l.tc1);
  v["trigger_moves"] = latch && setup ? "1" : "0";
  const std::string tpl = deck::decks_dir() + "/xcheck/constraint.sp";
  const auto m = run_stepped(eng, tpl, v, bisection_step_s(b, std::min(t_clock_s, t_data_s)),
                                  fmt::format("xcheck_{}[{}]", setup ? "setup" : "hold", b.cell->name));
  auto val = [&](const std::string& k) { return value(m, k, tpl); };

  const std::string where = fmt::format("{} [{} {} of {} data {}, clock {:.6g} ps, data {:.6g} ps]", tpl, b.cell->name,
                                        setup ? "setup" : "hold", d, data_rise ? "rising" : "falling", t_clock_s * 1e12,
                                        t_data_s * 1e12);
  const double qb = val("xc_q_before"), qe = val("xc_q_end"), qf = val("xc_q_fail");
  if (latch_hold) {
    // The held level survives the far-late data; the far-early data flips it; the closing edge alone
    // leaves the output well short of half way.
    if (std::abs(qe - qb) > 0.1 * b.vswing_v || std::abs(qf - qe) < 0.5 * b.vswing_v || val("xc_dist") >= 0.5)
      throw Error(4090, fmt::format("{}: no hold boundary in the bracket: held {} -> {} V with the data far after the "
                                    "closing edge, {} V with it far before, reference disturbance {} of the swing",
                                    where, format_double(qb), format_double(qe), format_double(qf),
                                    format_double(val("xc_dist"))));
  } else {
    // The output's new value: the stored one through the output's function (stored_for is its own inverse).
    const int q_new = stored_for(b, q, setup ? dc : db);
    if (std::abs(qe - qb) < 0.5 * b.vswing_v || (qe > qb) != (q_new == 1))
      throw Error(4091, fmt::format("{}: reference run: output {} went {} -> {} V, expected a full {}", where, q,
                                    format_double(qb), format_double(qe), q_new ? "rise" : "fall"));
    if (val("xc_u_fail") >= 0.9)
      throw Error(4092, fmt::format("{}: the far failing offset still passes ({} of the swing): no boundary in the bracket",
                                    where, format_double(val("xc_u_fail"))));
  }
  // Liberty: setup = clock edge - data edge, hold = data edge - clock edge; the passing end of each bracket.
  const double sign = setup ? -1.0 : 1.0;
  Constraint c;
  c.passfail_s = sign * val("xc_pf_hi") * kConstraintUnit_s;
  c.pushout_s = sign * val("xc_po_hi") * kConstraintUnit_s;
  return c;
}

}  // namespace ebcml::xcheck
