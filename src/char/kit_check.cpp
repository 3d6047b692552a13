#include "kit/corner_vars.h"
#include "char/kit_check.h"

#include <cmath>

#include <fmt/format.h>

#include "char/kit_deck.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

namespace {

std::string num(double v) { return format_double(v); }

// The guess of point (o, n) for a root (po: the pushout offset, gap: pass-fail minus pushout) from
// the points already done (shell variables ebc_r_<what>_<index>), and, with `step`, the first step
// of its bracket search (ebc_s0). The walk goes down the first column (n = 0) and then column by
// column, so that every point off the first row and column has three done neighbours:
// r(o, n-1) + r(o-1, n) - r(o-1, n-1) (the previous row's step along n). The first column and row
// extrapolate linearly in the transition; the first point starts cold.
std::string guess_block(const std::string& what, size_t o, size_t n, const std::vector<std::vector<size_t>>& idx,
                        const std::vector<double>& outer_t, const std::vector<double>& inner_t, double cold,
                        double cold_step, double min_step, bool step) {
  auto r = [&](size_t oo, size_t nn) { return fmt::format("$ebc_r_{}_{}", what, idx[oo][nn]); };
  const std::string g = "ebc_guess_" + what, st = "ebc_s0";
  std::string out;
  auto extrapolate = [&](const std::string& r1, const std::string& r2, double c) {
    out = fmt::format("let {0} = {1} + ({1} - ({2})) * {3}\nlet {4} = 0.25 * abs({0} - ({1}))", g, r1, r2, num(c), st);
  };
  if (o == 0 && n == 0) {
    out = fmt::format("let {} = {}\nlet {} = {}", g, num(cold), st, num(cold_step));
  } else if (n == 0) {
    if (o == 1) out = fmt::format("let {} = {}\nlet {} = {}", g, r(0, 0), st, num(cold_step));
    else extrapolate(r(o - 1, 0), r(o - 2, 0), (outer_t[o] - outer_t[o - 1]) / (outer_t[o - 1] - outer_t[o - 2]));
  } else if (o == 0) {
    if (n == 1) out = fmt::format("let {} = {}\nlet {} = {}", g, r(0, 0), st, num(cold_step));
    else extrapolate(r(0, n - 1), r(0, n - 2), (inner_t[n] - inner_t[n - 1]) / (inner_t[n - 1] - inner_t[n - 2]));
  } else {
    out = fmt::format("let {0} = {1} + ({2}) - ({3})\nlet {4} = 0.1 * abs({2} - ({3}))", g, r(o, n - 1), r(o - 1, n),
                      r(o - 1, n - 1), st);
  }
  if (!step) return out.substr(0, out.find('\n')) + "\n";
  return out + fmt::format("\nif {0} lt {1}\n  let {0} = {1}\nend\n", st, num(min_step));
}

// The slope of F at the pushout root (per ps towards the failing side) and tau (that slope x the
// distance between the two roots) of the nearest done neighbour, (o-1, n) or else (o, n-1); 0 for
// the first point. tau is the latch's regeneration time constant seen through F: the output's
// delay grows as tau x ln(1 / distance to the pass-fail root), so distance = tau / slope. It varies
// far less over a table than the distance itself (sg13g2_dfrbp_1 D setup/hold, read with the slope
// of u: 0.64-1.54 over all 64 points while the distance runs 3.7-181 ps); the deck takes the
// geometric mean of tau / slope and the neighbours' distance.
std::string neighbour_block(size_t o, size_t n, const std::vector<std::vector<size_t>>& idx) {
  if (o == 0 && n == 0) return "let ebc_guess_sl = 0\nlet ebc_guess_tau = 0\n";
  const size_t j = o > 0 ? idx[o - 1][n] : idx[o][n - 1];
  return fmt::format("let ebc_guess_sl = $ebc_r_sl_{0}\nlet ebc_guess_tau = $ebc_r_tau_{0}\n", j);
}

}  // namespace

namespace {

KitCheckTable measure_once(spice::Engine& eng, const cells::CellSpec& c, const KitLogic& m, const KitCheckPlan& p,
                           const std::vector<double>& related_s, const std::vector<double>& constrained_s, double cl,
                           const KitOptions& ko);

}  // namespace

KitCheckTable measure_kit_check(spice::Engine& eng, const cells::CellSpec& c, const KitLogic& m, const KitCheckPlan& p,
                                const std::vector<double>& related_s, const std::vector<double>& constrained_s,
                                double cl, const KitOptions& ko) {
  try {
    return measure_once(eng, c, m, p, related_s, constrained_s, cl, ko);
  } catch (const Error& e) {
    // A probe that stops with "timestep too small" ends the session: the table once more with every
    // step cap scaled by 1/sqrt(2) (sweep_retry.h gives the reason).
    if (to_lower(e.what()).find("timestep too small") == std::string::npos) throw;
    KitOptions k2 = ko;
    k2.base.constraint_step_fraction *= 0.70710678118654752;
    k2.base.max_step_s *= 0.70710678118654752;
    return measure_once(eng, c, m, p, related_s, constrained_s, cl, k2);
  }
}

namespace {

KitCheckTable measure_once(spice::Engine& eng, const cells::CellSpec& c, const KitLogic& m, const KitCheckPlan& p,
                           const std::vector<double>& related_s, const std::vector<double>& constrained_s, double cl,
                           const KitOptions& ko) {
  const CharOptions& o = ko.base;
  const bool pulse = p.kind == KitCheckKind::Pulse;
  const double vdd = c.supplies_v.at("VDD");
  const KitTopology topo = kit_check_topology(m, p);
  const std::string kind = p.arc.timing_type + (p.constrained_rise ? " rise_constraint" : " fall_constraint");
  const std::string table = fmt::format("{} {} vs {} {}", c.name, p.arc.pin, p.arc.related, kind);
  const std::string title = fmt::format("{}{}; {}", kind, p.arc.when.empty() ? "" : " when " + p.arc.when, p.state);

  // Grid walk: the outer index is the trigger's transition, so that points sharing it share the
  // reference run.
  const std::vector<double> rel = pulse ? std::vector<double>{0.0} : related_s;
  const bool outer_is_con = pulse || p.trigger_constrained;
  const auto& outer_t = outer_is_con ? constrained_s : rel;
  const auto& inner_t = outer_is_con ? rel : constrained_s;
  std::vector<std::vector<size_t>> idx(outer_t.size(), std::vector<size_t>(inner_t.size()));
  struct Pt {
    size_t ri, ci;
  };
  std::vector<Pt> pts;
  for (size_t b = 0; b < inner_t.size(); ++b)
    for (size_t a = 0; a < outer_t.size(); ++a) {
      idx[a][b] = pts.size();
      pts.push_back(outer_is_con ? Pt{b, a} : Pt{a, b});
    }

  const Logic flip = p.outcome == KitCheckPlan::Outcome::Holding ? p.out_fail : p.out_pass;
  std::string body = fmt::format(
      "* {}: {} points, one root search each\nset ebc_ref = \"0\"\n"
      "set ebc_qo = \"0\"\nset ebc_qn = \"1\"\nset ebc_uav = \"0\"\n",
      table, pts.size());
  for (size_t a = 0; a < outer_t.size(); ++a) body += fmt::format("set ebc_hasref_{} = \"0\"\n", a);
  for (const char* v : {"ap", "bp", "af", "bf", "fap", "fbp"}) body += fmt::format("set ebc_{} = \"0\"\n", v);
  const std::string tpl = deck::decks_dir() + "/kit_check_point.control";
  for (size_t i = 0; i < pts.size(); ++i) {
    const double tr = pulse ? constrained_s[pts[i].ci] : rel[pts[i].ri], tc = constrained_s[pts[i].ci];
    KitTimes x = kit_check_times(topo, p, tr, tc, cl, o);
    const bool trig_con = p.trigger_constrained;
    const double trig0 = x.te.at(trig_con ? topo.constrained : topo.related);
    const double refkey = (outer_is_con ? tc : tr) * 1e12;  // named in the deck's comments
    const size_t oi = outer_is_con ? pts[i].ci : pts[i].ri, ni = outer_is_con ? pts[i].ri : pts[i].ci;
    const double cold = pulse ? x.fail_far_ps : 0.0;
    deck::Vars v = {
        {"i", std::to_string(i)},
        {"table", table},
        {"point", pulse ? fmt::format("transition {} ps", num(tc * 1e12))
                        : fmt::format("related {} ps, constrained {} ps", num(tr * 1e12), num(tc * 1e12))},
        {"moving", pulse ? "second pulse" : "constrained"},
        {"alters", kit_alter_lines(x, cl)},
        {"dirf", p.kind == KitCheckKind::Setup ? "1" : "-1"},
        {"pass_far", num(x.pass_far_ps)},
        {"fail_far", num(x.fail_far_ps)},
        {"refkey", num(refkey)},
        {"tstep", num(x.tstep)},
        {"trun", num(x.tend + 2e-12)},
        {"tb", num(x.tb_block - 1e-12)},
        {"tend", num(x.tend)},
        {"out", p.output},
        {"vdd", num(vdd)},
        {"switching", p.outcome == KitCheckPlan::Outcome::Switching ? "1" : "0"},
        {"holding", p.outcome == KitCheckPlan::Outcome::Holding ? "1" : "0"},
        {"through", p.outcome == KitCheckPlan::Outcome::Through ? "1" : "0"},
        {"expect_rise", p.out_pass == Logic::L1 ? "1" : "-1"},
        {"expect", fmt::format("{} -> {}", logic_name(p.out0), logic_name(p.out_pass))},
        {"flip_v", num(flip == Logic::L1 ? vdd : 0.0)},
        {"flip_up", flip == Logic::L1 ? "1" : "0"},
        {"trig0", num(trig0)},
        {"trig_moves", trig_con ? "1" : "0"},
        {"pushout", num(o.pushout)},
        {"pushout1", num(1.0 + o.pushout)},
        {"res", num(o.resolution_s * 1e12)},
        {"halfres", num(0.5 * o.resolution_s * 1e12)},
        {"o", std::to_string(oi)},
        {"guess", guess_block("po", oi, ni, idx, outer_t, inner_t, cold, ko.cold_step_ps, ko.warm_step_min_ps, true) +
                      guess_block("gap", oi, ni, idx, outer_t, inner_t, 0.0, 0.0, 0.0, false) +
                      neighbour_block(oi, ni, idx)},
        {"limited_ok", pulse ? "1" : "0"},
        {"pf_step", num(ko.pf_step_ps)},
    };
    body += deck::render_file(tpl, v);
  }
  spice::SweepSpec spec;
  spec.name = fmt::format("kit_check_{}_{}_{}_{}_{}", c.name, p.arc.pin, p.arc.related, p.arc.timing_type,
                          p.constrained_rise ? "rise" : "fall");
  spec.base_deck = kit_base_deck(c, m, topo, kit::corner_vars(o.corner), vdd, ko.rpull_ohm, title);
  for (size_t i = 0; i < pts.size(); ++i) {
    for (const char* k : {"r_po", "r_pf", "w_po", "w_pf", "ref", "nt", "lim"}) {
      body += fmt::format("let ebc_{0}{1} = $ebc_{0}_{1}\n", k, i);
      spec.outputs.push_back(fmt::format("ebc_{}{}", k, i));
    }
  }
  spec.body = body;
  spec.columns = {{"ebc_table", false, {0.0}}};
  auto res = eng.sweep(spec);
  const auto& pt = res.points.at(0);
  if (!pt.ok) throw Error::passed(pt.error);

  KitCheckTable t;
  liberty::Table e;
  if (pulse) {
    e.index_1 = constrained_s;
    e.values.assign(1, std::vector<double>(constrained_s.size(), 0.0));
  } else {
    e.index_1 = related_s;
    e.index_2 = constrained_s;
    e.values.assign(related_s.size(), std::vector<double>(constrained_s.size(), 0.0));
  }
  t.pushout = t.passfail = t.pushout_width = t.passfail_width = t.transients_per_point = e;
  const double sign = p.kind == KitCheckKind::Setup ? -1.0 : 1.0;  // setup = related - constrained
  const std::string where = fmt::format("{}/kit_seq.sp [{}]", deck::decks_dir(), spec.name);
  for (size_t i = 0; i < pts.size(); ++i) {
    auto val = [&](const char* k) { return spice::point_value(pt, fmt::format("ebc_{}{}", k, i), where); };
    const size_t a = pulse ? 0 : pts[i].ri, b = pts[i].ci;
    const double po = val("r_po"), pf = val("r_pf");
    t.pushout.values[a][b] = sign * po * 1e-12;
    t.passfail.values[a][b] = sign * pf * 1e-12;
    t.pushout_width.values[a][b] = std::abs(val("w_po") - po) * 1e-12;
    t.passfail_width.values[a][b] = std::abs(val("w_pf") - pf) * 1e-12;
    t.transients += static_cast<int>(std::lround(val("nt")));
    t.transients_per_point.values[a][b] = val("nt");
    t.limited += val("lim") > 0.5 ? 1 : 0;
  }
  t.points = static_cast<int>(pts.size());
  return t;
}

}  // namespace

}  // namespace ebcml::chr
