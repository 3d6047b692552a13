#include "divider/divider_netlist.h"

#include <fmt/format.h>

#include "deck/spice_line.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::divider {

const Wire& DividerNetlist::wire(const std::string& net) const {
  for (auto& w : wires)
    if (w.net == net) return w;
  throw Error(3204, fmt::format("divider {}: no wire {}", module, net));
}

const Latch& DividerNetlist::latch(const std::string& inst) const {
  for (auto& l : latches)
    if (l.inst == inst) return l;
  throw Error(3205, fmt::format("divider {}: no latch {}", module, inst));
}

namespace {

// The net behind a swap (q4b -> q4), or the net itself.
std::string unswapped(const DividerNetlist& d, const std::string& net, bool* swapped = nullptr) {
  for (auto& [s, of] : d.swaps)
    if (s == net) {
      if (swapped) *swapped = true;
      return of;
    }
  if (swapped) *swapped = false;
  return net;
}

std::string swap_inst(const std::string& net) { return "s" + net; }  // sckb, sq4b

}  // namespace

const Latch& DividerNetlist::load_of(const std::string& q_net) const {
  for (auto& l : latches)
    if (unswapped(*this, l.d_net) == q_net) return l;
  throw Error(3206, fmt::format("divider {}: net {} feeds no latch", module, q_net));
}

const Latch& DividerNetlist::driver_of(const std::string& q_net) const {
  for (auto& l : latches)
    if (l.q_net == q_net) return l;
  throw Error(3207, fmt::format("divider {}: net {} has no driving latch", module, q_net));
}

DividerNetlist johnson_divider(const std::string& latch_cell, const std::vector<double>& wire_cap_f,
                               const std::vector<double>& wire_res_ohm) {
  if (wire_cap_f.size() != 4 || wire_res_ohm.size() != 4)
    throw Error(3208, "divider: need the wire capacitance and resistance of q1..q4 (4 values each)");
  DividerNetlist d;
  d.latch_cell = latch_cell;
  d.latches = {{"l1", "q4b", "ckb", "q1"}, {"l2", "q1", "ck", "q2"}, {"l3", "q2", "ckb", "q3"}, {"l4", "q3", "ck", "q4"}};
  for (int i = 0; i < 4; ++i) d.wires.push_back({fmt::format("q{}", i + 1), wire_cap_f[i], wire_res_ohm[i]});
  d.swaps = {{"ckb", "ck"}, {"q4b", "q4"}};
  return d;
}

DividerNetlist spec_divider(const std::string& latch_cell, const sta::TimingSpec& spec, const std::string& corner) {
  const sta::WireRc rc = spec.rc(corner);
  std::vector<double> cap_f, res_ohm;
  for (int i = 1; i <= 4; ++i) {
    const double len_um = spec.divider_length(fmt::format("q{}", i));
    cap_f.push_back(rc.cap_f(len_um));
    res_ohm.push_back(rc.branch_res_ohm(len_um));
  }
  DividerNetlist d = johnson_divider(latch_cell, cap_f, res_ohm);
  d.out_load_f = spec.divider.output_load_f;
  return d;
}

std::string verilog(const DividerNetlist& d) {
  std::string v = fmt::format(
      "// {0}: divide-by-4 (2-bit Johnson counter of two {1} master-slave pairs), written by ebcml divider.\n"
      "// {2} is a pair swap (zero delay, function !A): the clock inversion and the twist of the ring.\n"
      "module {0} ({3}, {4});\n  input {3};\n  output {4};\n  wire",
      d.module, d.latch_cell, kSwapCell, d.clock_port, d.out_port);
  std::string wires;
  for (auto& [s, of] : d.swaps) wires += (wires.empty() ? " " : ", ") + s;
  for (auto& w : d.wires)
    if (w.net != d.out_port) wires += ", " + w.net;
  v += wires + ";\n";
  for (auto& [s, of] : d.swaps) v += fmt::format("  {} {} (.A({}), .Z({}));\n", kSwapCell, swap_inst(s), of, s);
  for (auto& l : d.latches)
    v += fmt::format("  {} {} (.D({}), .CK({}), .Q({}));\n", d.latch_cell, l.inst, l.d_net, l.ck_net, l.q_net);
  v += "endmodule\n";
  return v;
}

sta::Spef spef(const DividerNetlist& d) {
  sta::Spef s;
  s.design = d.module;
  s.program = "ebcml divider";
  s.ports = {{d.clock_port, true, 'I'}, {d.out_port, true, 'O'}};
  // Every load of a net: latch D/CK pins, swap inputs, the output port.
  auto loads = [&](const std::string& net) {
    std::vector<sta::SpefConn> c;
    for (auto& [sw, of] : d.swaps)
      if (of == net) c.push_back({swap_inst(sw) + ":A", false, 'I'});
    for (auto& l : d.latches) {
      if (l.d_net == net) c.push_back({l.inst + ":D", false, 'I'});
      if (l.ck_net == net) c.push_back({l.inst + ":CK", false, 'I'});
    }
    if (net == d.out_port) c.push_back({d.out_port, true, 'O'});
    return c;
  };
  auto add = [&](const std::string& net, const sta::SpefConn& drv, double cap_f, double res_ohm) {
    sta::SpefNet n;
    n.name = net;
    n.conns.push_back(drv);
    for (auto& c : loads(net)) {
      n.conns.push_back(c);
      n.res.push_back({drv.pin, c.pin, res_ohm});
    }
    n.cap_node = drv.pin;
    n.cap_f = cap_f;
    s.nets.push_back(n);
  };
  // The clock comes from an ideal differential source: no wire.
  add(d.clock_port, {d.clock_port, true, 'I'}, 0.0, 0.0);
  for (auto& [sw, of] : d.swaps) add(sw, {swap_inst(sw) + ":Z", false, 'O'}, 0.0, 0.0);
  for (auto& w : d.wires) add(w.net, {d.driver_of(w.net).inst + ":Q", false, 'O'}, w.cap_f, w.res_ohm);
  return s;
}

PairNodes driver_nodes(const DividerNetlist& d, const std::string& net) {
  bool sw = false;
  std::string base = unswapped(d, net, &sw);
  PairNodes n{base + "_p", base + "_n"};
  if (sw) std::swap(n.p, n.n);
  return n;
}

PairNodes load_nodes(const DividerNetlist& d, const std::string& net) {
  bool sw = false;
  std::string base = unswapped(d, net, &sw);
  bool has_res = false;
  for (auto& w : d.wires)
    if (w.net == base) has_res = w.res_ohm > 0;
  std::string stem = has_res ? base + "_l" : base;
  PairNodes n{stem + "_p", stem + "_n"};
  if (sw) std::swap(n.p, n.n);
  return n;
}

std::string spice_instances(const DividerNetlist& d) {
  std::string s;
  for (auto& l : d.latches) {
    auto dn = load_nodes(d, l.d_net), ck = load_nodes(d, l.ck_net), q = driver_nodes(d, l.q_net);
    s += deck::instance("X" + l.inst, {dn.p, dn.n, ck.p, ck.n, q.p, q.n, "sup", "0", "vbn"}, d.latch_cell) + "\n";
  }
  return s;
}

std::string spice_wires(const DividerNetlist& d) {
  std::string s;
  for (auto& w : d.wires) {
    auto a = driver_nodes(d, w.net), b = load_nodes(d, w.net);
    for (auto& [side, na, nb] : {std::tuple{"P", a.p, b.p}, std::tuple{"N", a.n, b.n}}) {
      s += deck::capacitor(fmt::format("CW_{}_{}", w.net, side), na, "0", w.cap_f) + "\n";
      if (w.res_ohm > 0) s += deck::resistor(fmt::format("RW_{}_{}", w.net, side), na, nb, w.res_ohm) + "\n";
    }
  }
  if (d.out_load_f > 0) {
    auto o = driver_nodes(d, d.out_port);
    for (auto& [side, node] : {std::pair{"P", o.p}, std::pair{"N", o.n}})
      s += deck::capacitor(fmt::format("CO_{}_{}", d.out_port, side), node, "0", d.out_load_f) + "\n";
  }
  return s;
}

}  // namespace ebcml::divider
