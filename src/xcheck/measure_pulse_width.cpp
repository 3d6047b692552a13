// min_pulse_width of a latch's or flip-flop's clock pin as the library header defines it
// (decks/xcheck/pulse_width.sp: one cell; decks/xcheck/latch_chain.sp: a latch's phase width in a
// two-phase chain of like latches).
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

constexpr double kFast_s = defaults::kXcheckFastEdge_s;  // full ramp of the edges that set the state up
constexpr double kUnit_s = defaults::kXcheckBisectionUnit_s;  // the bisection's unit: its final bracket
constexpr double kFloorPad_s = 0.01e-12; // the ramps-just-meet pulse is simulated this much wider

// A single cell: the clock's logic levels before the pulse store the old value (a flip-flop captures it
// at tc0; a latch, open from the start, closes at tc0), the data turns to the new value at tmid, and
// the pulse under test (centred edges at tp and tp + w) must move the output there. Events a settle
// time apart; the reference pulse is a settle time wider than its ramps.
double single_pulse(spice::Engine& eng, const Bench& b, bool high, double tck_s) {
  const bool latch = is_latch(b);
  const double s = b.settle_s(b.constraint_load_f), ramp = tck_s / 0.6;
  const double tc0 = 20e-12 + kFast_s, tr0 = tc0 + s, tmid = tr0 + s, tp = tmid + s + ramp / 2;
  const long k_pass = static_cast<long>(std::ceil(s / kUnit_s));
  const double w_pass = ramp + k_pass * kUnit_s, tend = tp + w_pass + ramp / 2 + s;
  // Clock logic: from, tc0, tr0, the pulse, after it.
  const std::vector<int> lv = latch ? std::vector<int>{1, 0, 0, 1, 0}
                              : high ? std::vector<int>{0, 1, 0, 1, 0}
                                     : std::vector<int>{0, 1, 1, 0, 1};
  const std::string ck = b.cell->clock, d = b.cell->data, q = first_output(b);
  // The clock source by hand: the pulse's second edge moves with the parameter xw.
  std::string ck_src;
  for (char side : {'p', 'n'}) {
    auto v = [&](size_t i) { return fmt::format("{:.6g}", pin_v(b, ck, side, lv[i])); };
    ck_src += fmt::format(
        "V{0}_{1} {2}_{3} 0 pwl(0 {4} {5} {4} {6} {7} {8} {7} {9} {10} {11} {10} {12} {13} {{{14}+xw}} {13} {{{15}+xw}} {16})\n",
        ck, side == 'p' ? 'P' : 'N', to_lower(ck), side, v(0), time_text(tc0 - kFast_s / 2), time_text(tc0 + kFast_s / 2), v(1),
        time_text(tr0 - kFast_s / 2), time_text(tr0 + kFast_s / 2), v(2), time_text(tp - ramp / 2), time_text(tp + ramp / 2), v(3),
        time_text(tp - ramp / 2), time_text(tp + ramp / 2), v(4));
  }
  const int d_new = 1;  // the old data 0, the new 1; the output's levels come from the reference run
  deck::Vars v = b.vars();
  v["cell"] = b.cell->name;
  v["clock"] = ck;
  v["pulse"] = high ? "high" : "low";
  v["kind"] = latch ? "a single latch" : "flip-flop";
  v["tck"] = fmt::format("{:.6g}", tck_s);
  v["ramp"] = fmt::format("{:.12g}", ramp);
  v["cl"] = fmt::format("{:.6g}", b.constraint_load_f);
  v["history"] = fmt::format(
      "* Clock logic {} from the start, {} after a fast edge ({} s) at {:.6g} s, {} after one at {:.6g} s, {} during\n"
      "* the pulse, {} after it. {} = 0 until {:.6g} s, then 1 (fast).",
      lv[0], lv[1], kFast_s, tc0, lv[2], tr0, lv[3], lv[4], d, tmid);
  v["tp"] = time_text(tp);
  v["unit_s"] = fmt::format("{:.6g}", kUnit_s);
  v["floor_pad"] = fmt::format("{:.6g}", kFloorPad_s);
  v["sources"] = ck_src + pair_sources(b, d, 1 - d_new, {{tmid, kFast_s, d_new}});
  v["loads"] = load_lines(b, b.constraint_load_f);
  v["q_p"] = to_lower(q) + "_p";
  v["q_n"] = to_lower(q) + "_n";
  v["min_step"] = fmt::format("{:.6g}", 0.5 * b.vswing_v);  // a full switch moves the output by more
  v["k_pass"] = std::to_string(k_pass);
  // A high pulse moves a flip-flop or a latch with its first (rising) edge; a flip-flop's low pulse
  // with its second (rising: capture) edge.
  const bool second = !high;
  v["mover"] = second ? "second" : "first";
  v["mover_second"] = second ? "1" : "0";
  v["tbefore"] = time_text(tp - ramp / 2 - 1e-12);
  v["tend"] = time_text(tend);
  v["tstop"] = time_text(tend + 2e-12);
  const std::string tpl = deck::decks_dir() + "/xcheck/pulse_width.sp";
  const auto m = run_stepped(eng, tpl, v, bisection_step_s(b, tck_s), fmt::format("xcheck_pulse[{}]", b.cell->name));
  auto val = [&](const std::string& k) { return value(m, k, tpl); };
  const double qo = val("xp_q_old"), qn = val("xp_q_new");
  const int q_new = stored_for(b, q, d_new);  // the output's new value (stored_for is its own inverse)
  if (std::abs(qn - qo) < 0.5 * b.vswing_v || (qn > qo) != (q_new == 1))
    throw Error(4093, fmt::format("{} [{} {} pulse, clock {:.6g} ps]: reference run (wide pulse): output {} went {} -> {} "
                                  "V, expected a full {}",
                                  tpl, b.cell->name, high ? "high" : "low", tck_s * 1e12, q, format_double(qo),
                                  format_double(qn), q_new ? "rise" : "fall"));
  return ramp + val("xp_k_hi") * kUnit_s;
}

// Node of a port of stage k (1-based) of the chain.
std::string chain_node(const Bench& b, const std::string& port, int k) {
  const auto& c = *b.cell;
  const std::string q = first_output(b);
  if (port == c.family.supply) return "sup";
  if (port == "VSS") return "0";
  const bool odd = k % 2 == 1;
  if (port == c.data + "_P") return fmt::format("s{}_p", k - 1);
  if (port == c.data + "_N") return fmt::format("s{}_n", k - 1);
  if (port == c.clock + "_P") return odd ? "a_p" : "a_n";
  if (port == c.clock + "_N") return odd ? "a_n" : "a_p";
  if (port == q + "_P") return fmt::format("s{}_p", k);
  if (port == q + "_N") return fmt::format("s{}_n", k);
  if (port == "VBN" || port == "VBS" || port == "VBP") return to_lower(port);
  throw Error(4094, fmt::format("{}: cell {}: port {} has no place in a latch chain", b.lib_path, c.name, port));
}

// The phase width of the two-phase chain; -1 where the chain has no phase to search.
double chain_phase(spice::Engine& eng, const Bench& b, double tck_s) {
  const auto& c = *b.cell;
  const std::string q = first_output(b);
  if (c.outputs.size() != 1 || c.outputs.at(q) != "IQ" || c.output_level != c.input_levels.at(c.data))
    throw Error(4095, fmt::format("{}: cell {}: a latch chain needs one output IQ at the levels of {}", b.lib_path,
                                  c.name, c.data));
  const double s = b.settle_s(b.constraint_load_f), ramp = tck_s / 0.6;
  const double tdata = 20e-12 + kFast_s;
  // The .ic state settles within a quarter settle time before the first opening ramp begins.
  const double t1 = tdata + s / 4 + ramp;
  const long k_pass = static_cast<long>(std::ceil(s / kUnit_s));
  std::string chain, initial, saved;
  for (int k = 1; k <= b.chain_stages + 1; ++k) {
    chain += fmt::format("XS{}", k);
    for (auto& port : c.ports) chain += " " + chain_node(b, port, k);
    chain += " " + c.subckt + "\n";
    initial += fmt::format(" v(s{0}_p)={1:.6g} v(s{0}_n)={2:.6g}", k, pin_v(b, c.data, 'p', 0),
                           pin_v(b, c.data, 'n', 0));
    if (k <= b.chain_stages) saved += fmt::format(" v(s{0}_p) v(s{0}_n)", k);
  }
  // Phase a: 0 until t1, then edges at t1 + j xh, j = 0 .. stages (the run ends half a settle time
  // after the last stage's closing edge).
  std::string phase;
  for (char side : {'p', 'n'}) {
    std::string pts = fmt::format("0 {0:.6g} {{{1}-{2}/2}} {0:.6g}", pin_v(b, c.clock, side, 0), time_text(t1), time_text(ramp));
    for (int j = 0; j <= b.chain_stages; ++j) {
      const int from = j % 2 == 0 ? 0 : 1, to = 1 - from;
      if (j > 0) pts += fmt::format(" {{{0}+{1}*xh-{2}/2}} {3:.6g}", time_text(t1), j, time_text(ramp), pin_v(b, c.clock, side, from));
      pts += fmt::format(" {{{0}+{1}*xh+{2}/2}} {3:.6g}", time_text(t1), j, time_text(ramp), pin_v(b, c.clock, side, to));
    }
    phase += fmt::format("VA_{} a_{} 0 pwl({})\n", side == 'p' ? 'P' : 'N', side, pts);
  }
  for (char side : {'p', 'n'}) {
    phase += fmt::format("VS0_{} s0_{} 0 pwl(0 {:.6g} {} {:.6g} {} {:.6g})\n", side == 'p' ? 'P' : 'N', side,
                         pin_v(b, c.data, side, 0), time_text(tdata - kFast_s / 2), pin_v(b, c.data, side, 0),
                         time_text(tdata + kFast_s / 2), pin_v(b, c.data, side, 1));
  }
  deck::Vars v = b.vars();
  v["cell"] = c.name;
  v["clock"] = c.clock;
  v["data"] = c.data;
  v["stages"] = std::to_string(b.chain_stages);
  v["tdata"] = time_text(tdata);
  v["t1"] = time_text(t1);
  v["ramp"] = fmt::format("{:.12g}", ramp);
  v["tck"] = fmt::format("{:.6g}", tck_s);
  v["unit_s"] = fmt::format("{:.6g}", kUnit_s);
  v["floor_pad"] = fmt::format("{:.6g}", kFloorPad_s);
  v["sources"] = phase;
  v["chain"] = chain;
  v["initial"] = initial;
  v["saved"] = saved;
  v["k_pass"] = std::to_string(k_pass);
  v["accuracy_s"] = fmt::format("{:.6g}", b.constraint_accuracy_s);
  v["settle"] = time_text(s);
  v["min_step"] = fmt::format("{:.6g}", 0.5 * b.vswing_v);  // a full switch moves the output by more
  v["tbefore"] = time_text(t1 - ramp / 2 - 1e-12);
  const std::string tpl = deck::decks_dir() + "/xcheck/latch_chain.sp";
  const auto m = run_stepped(eng, tpl, v, bisection_step_s(b, tck_s), fmt::format("xcheck_chain[{}]", c.name));
  auto val = [&](const std::string& k) { return value(m, k, tpl); };
  if (val("xl_dead") > 0.5)
    throw Error(4097, fmt::format("{} [{}, clock {:.6g} ps]: reference chain (wide phase): stage {} did not switch to "
                                  "the new value",
                                  tpl, c.name, tck_s * 1e12, std::lround(val("xl_dead"))));
  if (val("xl_single_out") > 0.5) return -1;
  return ramp + val("xl_k_hi") * kUnit_s;
}

}  // namespace

double measure_min_pulse_width(spice::Engine& eng, const Bench& b, bool high, double tck_s) {
  if (!is_latch(b)) return single_pulse(eng, b, high, tck_s);
  // A latch's closed (low) phase has no failure of its own (header): no value to check.
  if (!high)
    throw Error(4096, fmt::format("{}: cell {}: a latch's low pulse has no min_pulse_width (library header)", b.lib_path,
                                  b.cell->name));
  const double w = chain_phase(eng, b, tck_s);
  return w >= 0 ? w : single_pulse(eng, b, true, tck_s);
}

}  // namespace ebcml::xcheck
