#include "char/seq_layout.h"

#include <algorithm>

#include <fmt/format.h>

#include "char/logic_function.h"
#include "char/stimulus.h"
#include "char/tran_arc.h"
#include "kit/corner_vars.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

SeqLayout seq_layout(double tck, double tdat, double cl, bool slow_return, const CharOptions& o) {
  SeqLayout l;
  l.tck = tck;
  l.tdat = tdat;
  l.cl = cl;
  const double tckf = tck / 0.6, tdf = tdat / 0.6;
  l.settle = o.settle_s + o.seq_settle_ohm * cl;
  l.tc0 = 20e-12 + kFastEdge_s;
  // A latch's data moves while it holds (before its opening edge under test): right after it has
  // closed, so that the kick through the idle data pair, and its common source that recharges on a
  // subthreshold current, die out over a whole settle time (measured on scl_dlatch_p at tt: still
  // 10 mV of 600 mV moving 250 ps before the edge when the data moved half a settle time before it).
  l.tmid = slow_return ? l.tc0 + kFastEdge_s + 50e-12 : l.tc0 + l.settle / 2;
  l.trf = slow_return ? tckf : kFastEdge_s;
  l.tr0 = l.tc0 + l.settle + l.trf / 2;
  // Data offsets up to a settle time beyond both ramps are on the safe side of any constraint.
  l.span = tdf / 2 + tckf / 2 + l.settle;
  l.tc1 = std::max(l.tr0 + l.trf / 2 + l.settle + tckf / 2, l.tmid + kFastEdge_s / 2 + 50e-12 + tdf / 2 + l.span);
  l.tend = l.tc1 + std::max(tckf / 2, l.span + tdf / 2) + l.settle;
  l.tstep = max_step(std::min(tck, tdat), cl, o);
  return l;
}

ClockPolarity clock_polarity(const cells::CellSpec& c) {
  if (c.sequential == "ff") return {false};
  if (c.sequential == "latch") return {true};
  throw Error(2279, fmt::format("{}: cell {}: sequential kind '{}' is neither ff nor latch", c.netlist, c.name, c.sequential));
}

deck::Vars seq_deck_vars(const cells::CellSpec& c, const CharOptions& o, const std::string& kind) {
  check_ports(c);
  if (c.clock_pin.empty() || c.data_pin.empty())
    throw Error(2280, fmt::format("{}: cell {}: sequential cell without clock or data pin", c.netlist, c.name));
  auto ck = input_nodes(c, c.pin(c.clock_pin));
  auto d = input_nodes(c, c.pin(c.data_pin));
  const bool l0 = clock_polarity(c).l0;
  std::map<std::string, bool> statics;
  // An active-low asynchronous reset is held inactive.
  if (!c.reset_pin.empty()) statics[c.reset_pin] = true;
  deck::Vars v = kit::corner_vars(o.corner);
  v["cell"] = c.name;
  v["data"] = c.data_pin;
  v["clock"] = c.clock_pin;
  v["kind"] = kind;
  v["netlist"] = c.netlist;
  v["subckt"] = c.subckt;
  v["ports"] = port_list(c);
  v["supplies"] = supply_lines(c);
  v["statics"] = static_lines(c, statics);
  v["loads"] = load_lines(c, "cl");
  v["references"] = reference_lines(c);
  v["tfast"] = format_double(kFastEdge_s);
  v["ck_p"] = ck.p;
  v["ck_n"] = ck.n;
  v["ck_l0"] = l0 ? "1" : "0";
  v["ck_p_l0"] = format_double(l0 ? ck.lp.v1 : ck.lp.v0);
  v["ck_p_l1"] = format_double(l0 ? ck.lp.v0 : ck.lp.v1);
  v["ck_n_l0"] = format_double(l0 ? ck.ln.v1 : ck.ln.v0);
  v["ck_n_l1"] = format_double(l0 ? ck.ln.v0 : ck.ln.v1);
  v["d_p"] = d.p;
  v["d_n"] = d.n;
  v["d_p_v0"] = format_double(d.lp.v0);
  v["d_p_v1"] = format_double(d.lp.v1);
  v["d_n_v0"] = format_double(d.ln.v0);
  v["d_n_v1"] = format_double(d.ln.v1);
  v["slew_lo"] = format_double(o.slew_lower);
  v["slew_hi"] = format_double(o.slew_upper);
  return v;
}

bool output_follows_state(const cells::CellSpec& c, const std::string& pin) {
  auto it = c.functions.find(pin);
  if (it == c.functions.end()) throw Error(2281, fmt::format("{}: cell {}: output {} has no function", c.netlist, c.name, pin));
  LogicFunction f(it->second, c.name + "/" + pin);
  bool q1 = f.eval({{"IQ", true}, {"IQN", false}});
  bool q0 = f.eval({{"IQ", false}, {"IQN", true}});
  if (q1 == q0)
    throw Error(2282, fmt::format("{}: cell {}: output {} function \"{}\" does not depend on the stored state", c.netlist,
                            c.name, pin, it->second));
  return q1;
}

}  // namespace ebcml::chr
