#include "design/wires.h"

#include <fmt/format.h>

namespace ebcml::design {

std::string WireModel::describe() const {
  return fmt::format("per net and side, {:g} fF at the driver + {:g} fF per load pin; {:g} ohm from the driver to "
                     "each load pin, each side",
                     cap_base_f * 1e15, cap_per_load_f * 1e15, res_ohm);
}

std::vector<NetWire> net_wires(const Netlist& n, const cells::Catalog& cat, const WireModel& w) {
  std::vector<NetWire> out;
  for (auto& [net, use] : net_uses(n, cat)) {
    NetWire nw;
    nw.net = net;
    nw.driver = use.driver;
    nw.loads = use.loads;
    nw.cap_f = w.cap_base_f + w.cap_per_load_f * static_cast<double>(use.loads.size());
    nw.res_ohm = w.res_ohm;
    out.push_back(nw);
  }
  return out;
}

sta::Spef design_spef(const Netlist& n, const std::vector<NetWire>& wires) {
  sta::Spef s;
  s.design = n.top;
  s.program = "ebcml design";
  auto conn = [](const PinRef& r, char dir) {
    return r.inst.empty() ? sta::SpefConn{r.pin, true, dir} : sta::SpefConn{r.inst + ":" + r.pin, false, dir};
  };
  for (auto& p : n.ports)
    for (auto& b : p.nets) s.ports.push_back({b, true, p.input ? 'I' : 'O'});
  for (auto& w : wires) {
    sta::SpefNet sn;
    sn.name = w.net;
    // A port is I on the net it drives and O on the net it reads (IEEE 1481 *CONN of *P).
    sn.conns.push_back(conn(w.driver, w.driver.inst.empty() ? 'I' : 'O'));
    for (auto& l : w.loads) {
      auto c = conn(l, l.inst.empty() ? 'O' : 'I');
      sn.conns.push_back(c);
      sn.res.push_back({sn.conns.front().pin, c.pin, w.res_ohm});
    }
    sn.cap_node = sn.conns.front().pin;
    sn.cap_f = w.cap_f;
    s.nets.push_back(sn);
  }
  return s;
}

}  // namespace ebcml::design
