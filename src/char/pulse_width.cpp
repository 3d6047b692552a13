#include "char/pulse_width.h"

#include <algorithm>
#include <cmath>
#include <map>

#include <fmt/format.h>

#include "char/latch_chain.h"
#include "char/seq_layout.h"
#include "char/stimulus.h"
#include "char/sweep_retry.h"
#include "deck/render.h"
#include "defaults.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

bool has_low_pulse(const cells::CellSpec& c) { return !clock_polarity(c).l0; }

namespace {

// One deck over points[ks] (one session per step scale), the widths written into out[ks]. `chain`:
// decks/pulse_width_chain.* (a latch's high pulse), else decks/pulse_width.*. Returns the points
// at which the chain has no phase width to search (ebc_single = 1), which get no width here.
std::vector<size_t> pulse_width_sweep(spice::Engine& eng, const cells::CellSpec& c, deck::Vars v, bool high, bool chain,
                                      const std::vector<ArcPoint>& points, const std::vector<size_t>& ks_all,
                                      const CharOptions& o, std::vector<ConstraintPoint>& out) {
  const bool latch = clock_polarity(c).l0;
  const cells::PinSpec* q = nullptr;
  for (auto& p : c.pins)
    if (!p.input) {
      q = &p;
      break;
    }
  const std::string deck_name = chain ? "pulse_width_chain" : "pulse_width";
  // Clock levels c0..c4 of decks/pulse_width.sp: store the old value, then the pulse under test.
  const std::vector<double> lv = latch  ? std::vector<double>{1, 0, 0, 1, 0}
                                 : high ? std::vector<double>{0, 1, 0, 1, 0}
                                        : std::vector<double>{0, 1, 1, 0, 1};
  std::map<double, std::vector<size_t>> groups;
  for (size_t k : ks_all) groups[points[k].step_scale].push_back(k);
  std::vector<size_t> single;
  const std::string tpl = deck::decks_dir() + "/" + deck_name + ".sp";
  for (auto& [scale, ks] : groups) {
    auto g = v;
    g["res_ps"] = format_double(o.resolution_s * scale * 1e12);
    spice::SweepSpec spec;
    spec.name = fmt::format("{}_{}_{}", deck_name, high ? "high" : "low", c.name);
    spec.base_deck = deck::render_file(tpl, g);
    spec.body = deck::render_file(deck::decks_dir() + "/" + deck_name + ".control", g);
    spec.outputs = {"ebc_w_lo", "ebc_w_hi", "ebc_ref_s", "ebc_qold_v", "ebc_qnew_v", "ebc_lo_pass", "ebc_ntran"};
    if (chain) spec.outputs.push_back("ebc_single");
    std::map<std::string, spice::SweepColumn> cols;
    const std::vector<std::string> alter =
        chain ? std::vector<std::string>{"tck", "t1", "tmid", "tstep", "settle"}
              : std::vector<std::string>{"tck", "cl", "tc0", "tr0", "tmid", "tp", "tend",
                                         "tstep", "c0", "c1", "c2", "c3", "c4"};
    const std::vector<std::string> plain = {"w_pass", "w_fail"};
    for (size_t k : ks) {
      const double tck = points[k].tin_s, tckf = tck / 0.6, cl = o.constraint_load_f;
      const double settle = o.settle_s + o.seq_settle_ohm * cl;
      const double tc0 = 20e-12 + kFastEdge_s, tr0 = tc0 + settle, tmid = tr0 + settle;
      const double tp = tmid + settle + tckf / 2;
      const double w_pass = settle + tckf, w_fail = tckf + 0.1e-12;
      const double tend = tp + w_pass + tckf / 2 + settle;
      const double tstep = scale * std::clamp(tck * o.constraint_step_fraction, o.min_step_s, o.max_step_s);
      // The chain: stage 1's data (an ideal source) turns at tc0, its first opening edge begins a
      // quarter settle time later (the .ic state has settled by then: R_D C ~ 150 ps).
      const double t1 = tc0 + settle / 4 + tckf;
      std::map<std::string, double> x = {
          {"tck", tck},   {"cl", cl},     {"tc0", tc0},     {"tr0", tr0},   {"tmid", chain ? tc0 : tmid},
          {"tp", tp},     {"tend", tend}, {"tstep", tstep}, {"c0", lv[0]},  {"c1", lv[1]},
          {"c2", lv[2]},  {"c3", lv[3]},  {"c4", lv[4]},    {"t1", t1},     {"settle", settle},
          {"w_pass", w_pass * 1e12},      {"w_fail", w_fail * 1e12}};
      for (auto& [n, val] : x) cols[n].values.push_back(val);
    }
    for (auto& n : alter) spec.columns.push_back({n, true, cols[n].values});
    for (auto& n : plain) spec.columns.push_back({n, false, cols[n].values});
    auto res = sweep_with_step_retry(eng, spec);
    const double nominal = (c.out_levels.high_v - c.out_levels.low_v) * (q->differential ? 2.0 : 1.0);
    for (size_t m = 0; m < ks.size(); ++m) {
      const auto& p = res.points[m];
      const std::string where = fmt::format("{} [{}]: point {} ({})", tpl, spec.name, m, spice::point_label(spec, m));
      if (!p.ok) throw Error::passed(p.error);
      if (chain && spice::point_value(p, "ebc_single", where) > 0.5) {
        single.push_back(ks[m]);
        continue;
      }
      const double qo = spice::point_value(p, "ebc_qold_v", where), qn = spice::point_value(p, "ebc_qnew_v", where);
      if (std::abs(qn - qo) < 0.3 * nominal)
        throw Error(2278, fmt::format("{}: reference run (wide pulse): output {} went {} -> {} V, expected a full swing to the "
                                "new data",
                                where, q->name, format_double(qo), format_double(qn)));
      const double lo = spice::point_value(p, "ebc_w_lo", where), hi = spice::point_value(p, "ebc_w_hi", where);
      out[ks[m]] = {hi * 1e-12, hi * 1e-12, std::abs(hi - lo) * 1e-12, std::abs(hi - lo) * 1e-12};
    }
  }
  return single;
}

}  // namespace

std::vector<ConstraintPoint> measure_pulse_width(spice::Engine& eng, const cells::CellSpec& c, bool high,
                                                 const std::vector<ArcPoint>& points, const CharOptions& o) {
  const bool latch = clock_polarity(c).l0;
  if (latch && !high) throw Error(2277, fmt::format("{}: cell {}: a latch's low pulse is not measured", c.netlist, c.name));
  deck::Vars v = seq_deck_vars(c, o, fmt::format("min pulse width {}", high ? "high" : "low"));
  auto ck = input_nodes(c, c.pin(c.clock_pin));
  auto d = input_nodes(c, c.pin(c.data_pin));
  v["ck_p_v0"] = format_double(ck.lp.v0);
  v["ck_p_v1"] = format_double(ck.lp.v1);
  v["ck_n_v0"] = format_double(ck.ln.v0);
  v["ck_n_v1"] = format_double(ck.ln.v1);
  // Old data 0, new data 1 (the output's new level is read from the reference run).
  v["d_p_old"] = format_double(d.lp.v0);
  v["d_p_new"] = format_double(d.lp.v1);
  v["d_n_old"] = format_double(d.ln.v0);
  v["d_n_new"] = format_double(d.ln.v1);
  v["trig_after"] = high ? "0" : "1";
  v["pushout"] = format_double(o.pushout);
  for (auto& p : c.pins)
    if (!p.input) {
      v["q_p"] = p.node_p;
      v["q_n"] = p.differential ? p.node_n : "ebc_ref_" + p.name;
      break;
    }
  std::vector<ConstraintPoint> out(points.size());
  std::vector<size_t> all(points.size());
  for (size_t k = 0; k < all.size(); ++k) all[k] = k;
  if (!latch) {
    pulse_width_sweep(eng, c, v, high, false, points, all, o, out);
    return out;
  }
  // A latch's high pulse is the phase width of a two-phase chain of the latch (char/latch_chain.h).
  // Where the chain has none to search (it races on complementary edges so slow that a like latch
  // passes data while both are partly open, or 10 % of its clock-to-output is below the stated
  // accuracy), the single latch's pulse is written.
  auto ch = latch_chain(c, defaults::kLatchChainStages);
  auto vc = v;
  vc["stages"] = std::to_string(defaults::kLatchChainStages);
  vc["chain"] = ch.instances;
  vc["initial"] = ch.initial;
  vc["accuracy_ps"] = format_double(o.constraint_accuracy_s * 1e12);
  const auto single = pulse_width_sweep(eng, c, vc, high, true, points, all, o, out);
  if (!single.empty()) pulse_width_sweep(eng, c, v, high, false, points, single, o, out);
  return out;
}

}  // namespace ebcml::chr
