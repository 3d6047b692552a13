#include "divider/divider_setup.h"

#include "char/catalog_spec.h"
#include "kit/corner_vars.h"
#include "util/text.h"

namespace ebcml::divider {

deck::Vars setup_vars(const DividerSetup& s) {
  deck::Vars v = kit::corner_vars(s.corner);
  const double vdd = s.corner.vdd_v;
  auto d = chr::pin_levels(*s.cell, s.cell->data, vdd, s.bias.vswing_v);
  auto ck = chr::pin_levels(*s.cell, s.cell->clock, vdd, s.bias.vswing_v);
  v["cell"] = s.cell->name;
  v["netlist"] = s.cell->netlist;
  v["subckt"] = s.cell->subckt;
  v["vbn"] = format_double(s.bias.params.at("vbn"));
  v["d_lo"] = format_double(d.low_v);
  v["d_hi"] = format_double(d.high_v);
  v["ck_lo"] = format_double(ck.low_v);
  v["ck_hi"] = format_double(ck.high_v);
  v["tck"] = format_double(s.tck_s);
  return v;
}

}  // namespace ebcml::divider
