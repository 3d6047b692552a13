#include "char/latch_chain.h"

#include <cmath>
#include <map>

#include <fmt/format.h>

#include "char/seq_layout.h"
#include "char/stimulus.h"
#include "deck/spice_line.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

LatchChain latch_chain(const cells::CellSpec& c, int stages) {
  check_ports(c);
  if (!clock_polarity(c).l0)
    throw Error(2294, fmt::format("{}: cell {}: a two-phase chain needs a latch transparent at {} = 1", c.netlist, c.name,
                                  c.clock_pin));
  const cells::PinSpec* q = nullptr;
  for (auto& p : c.pins)
    if (!p.input) {
      q = &p;
      break;
    }
  const auto& dp = c.pin(c.data_pin);
  const auto& ckp = c.pin(c.clock_pin);
  if (!q || !q->differential || !dp.differential || !ckp.differential || !output_follows_state(c, q->name))
    throw Error(2295, fmt::format("{}: cell {}: a two-phase chain needs differential {}, {} and an output that follows the "
                                  "stored state",
                                  c.netlist, c.name, c.data_pin, c.clock_pin));
  const auto d = input_nodes(c, dp), o = output_nodes(c, *q);
  if (std::abs(d.lp.v0 - o.lp.v0) > 1e-3 || std::abs(d.lp.v1 - o.lp.v1) > 1e-3)
    throw Error(2296, fmt::format("{}: cell {}: output {} ({}..{} V) cannot drive {} ({}..{} V) of the next stage", c.netlist,
                                  c.name, q->name, format_double(o.lp.v0), format_double(o.lp.v1), c.data_pin,
                                  format_double(d.lp.v0), format_double(d.lp.v1)));
  LatchChain ch;
  for (int k = 1; k <= stages + 1; ++k) {
    const bool odd = k % 2 == 1;
    const std::map<std::string, std::string> net = {
        {dp.node_p, fmt::format("ebc_s{}_p", k - 1)}, {dp.node_n, fmt::format("ebc_s{}_n", k - 1)},
        {ckp.node_p, odd ? "ebc_a_p" : "ebc_a_n"},     {ckp.node_n, odd ? "ebc_a_n" : "ebc_a_p"},
        {q->node_p, fmt::format("ebc_s{}_p", k)},      {q->node_n, fmt::format("ebc_s{}_n", k)}};
    std::vector<std::string> nodes;
    for (auto& port : c.ports) {
      auto it = net.find(port);
      nodes.push_back(it == net.end() ? port : it->second);
    }
    ch.instances += deck::instance(fmt::format("XS{}", k), nodes, c.subckt) + "\n";
    ch.initial += fmt::format("{}v(ebc_s{}_p)={} v(ebc_s{}_n)={}", k == 1 ? "" : " ", k, format_double(o.lp.v0), k,
                              format_double(o.ln.v0));
  }
  return ch;
}

}  // namespace ebcml::chr
