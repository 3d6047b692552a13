#include "design/wires.h"

#include <fmt/format.h>

namespace ebcml::design {

std::string WireModel::describe() const {
  return fmt::format("per net and side, {:.4g} fF/um x ({:g} um + {:g} um per load pin) at the driver, and {:.4g} ohm/um x "
                     "{:g} um + {} vias of {:g} ohm = {:.4g} ohm from the driver to each load pin (RC corner {})",
                     rc.c_per_um_f * 1e15, trunk_length_um, length_per_load_um, rc.r_per_um_ohm,
                     trunk_length_um + length_per_load_um, rc.vias_per_branch, rc.via_ohm, res_ohm(), rc.rc_corner);
}

WireModel design_wire_model(const sta::TimingSpec& spec, const std::string& corner) {
  WireModel w;
  w.rc = spec.rc(corner);
  w.trunk_length_um = spec.trunk_length_um;
  w.length_per_load_um = spec.length_per_load_um;
  return w;
}

std::vector<NetWire> net_wires(const Netlist& n, const cells::Catalog& cat, const WireModel& w) {
  std::vector<NetWire> out;
  for (auto& [net, use] : net_uses(n, cat)) {
    NetWire nw;
    nw.net = net;
    nw.driver = use.driver;
    nw.loads = use.loads;
    nw.cap_f = w.cap_f(use.loads.size());
    nw.res_ohm = w.res_ohm();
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
