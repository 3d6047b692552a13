#pragma once
// The interconnect values of the kit's tech LEF (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef): per
// routing layer its default WIDTH, RESISTANCE RPERSQ, CAPACITANCE CPERSQDIST and EDGECAPACITANCE; per
// cut layer its RESISTANCE per cut. LEF's default units: um, Ohm, pF (the file states no others).
// The wires of the timing spec (sta/timing_spec.h) are derived from these and nothing else.
#include <map>
#include <string>

namespace ebcml::kit {

struct LefLayer {
  std::string name;
  bool routing = false;        // TYPE ROUTING (else CUT)
  double width_um = 0;         // WIDTH (routing)
  double rpersq_ohm = 0;       // RESISTANCE RPERSQ (routing)
  double cpersqdist_pf = 0;    // CAPACITANCE CPERSQDIST, pF per um^2 (routing)
  double edgecap_pf = 0;       // EDGECAPACITANCE, pF per um of edge (routing)
  double cut_ohm = 0;          // RESISTANCE per cut (cut layers)

  // A wire of the default width: R and C per um of length (C over the area and both edges).
  double r_per_um_ohm() const { return rpersq_ohm / width_um; }
  double c_per_um_f() const { return (cpersqdist_pf * width_um + 2 * edgecap_pf) * 1e-12; }
};

// Every LAYER of the file by name. Errors name the file and line: an unreadable file, a number that
// is not one, a routing layer without WIDTH, RPERSQ, CPERSQDIST or EDGECAPACITANCE, a cut layer
// without RESISTANCE are refused when `need` names that layer (lef_layer below).
std::map<std::string, LefLayer> read_tech_lef(const std::string& path);

// The layer `name` of read_tech_lef(path), with the values its kind needs present and positive.
LefLayer lef_layer(const std::map<std::string, LefLayer>& layers, const std::string& name, bool routing,
                   const std::string& path);

}  // namespace ebcml::kit
