#include "char/latch_clock_threshold.h"

#include <cmath>

#include <fmt/format.h>

#include "char/seq_layout.h"
#include "char/stimulus.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

ClockThreshold measure_latch_clock_threshold(spice::Engine& eng, const cells::CellSpec& c, const CharOptions& o) {
  const std::string tpl = deck::decks_dir() + "/latch_clock_threshold.sp";
  if (!clock_polarity(c).l0)
    throw Error(2264, fmt::format("{}: cell {}: a clock threshold is defined for latches only", c.netlist, c.name));
  deck::Vars v = seq_deck_vars(c, o, "clock threshold");
  auto ck = input_nodes(c, c.pin(c.clock_pin));
  // Differential clock: each side moves by half of the differential voltage; single-ended: the P node
  // moves against its mid-level reference.
  const double amplitude = input_amplitude_v(ck);
  v["ck_p_mid"] = format_double(0.5 * (ck.lp.v0 + ck.lp.v1));
  v["ck_n_mid"] = format_double(0.5 * (ck.ln.v0 + ck.ln.v1));
  v["ck_p_gain"] = ck.differential ? "0.5" : "1";
  v["ck_n_gain"] = ck.differential ? "0.5" : "0";
  v["vx_from"] = format_double(-amplitude);
  v["vx_to"] = format_double(amplitude);
  v["vx_step"] = format_double(amplitude / 1000);
  // Every output starts in the state that holds 0 (data is 1).
  std::string nodeset, output;
  for (auto& p : c.pins) {
    if (p.input) continue;
    auto n = output_nodes(c, p);
    const bool high = !output_follows_state(c, p.name);
    nodeset += fmt::format(" v({})={}", n.p, format_double(high ? n.lp.v1 : n.lp.v0));
    if (n.differential) nodeset += fmt::format(" v({})={}", n.n, format_double(high ? n.ln.v1 : n.ln.v0));
    if (output.empty()) {
      output = p.name;
      v["q_p"] = n.p;
      v["q_n"] = n.n;
    }
  }
  v["output"] = output;
  v["nodeset"] = nodeset;
  auto m = eng.measure(deck::render_file(tpl, v), fmt::format("latch_clock_threshold_{}", c.name));
  auto get = [&](const char* k) {
    auto it = m.find(k);
    if (it == m.end())
      throw Error(2265, fmt::format("{}: cell {}: no {} printed (the output {} did not leave its held state)", tpl, c.name, k,
                              output));
    return it->second;
  };
  const double q0 = get("ebc_vq0"), q1 = get("ebc_vq1");
  if (std::signbit(q0) == std::signbit(q1))
    throw Error(2266, fmt::format("{}: cell {}: output {} stayed at {} -> {} V over the clock sweep", tpl, c.name, output,
                            format_double(q0), format_double(q1)));
  return {get("ebc_vth"), amplitude};
}

}  // namespace ebcml::chr
