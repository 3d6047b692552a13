#include "faults/spot_check.h"

#include "char/catalog_spec.h"

namespace ebcml::faults {

liberty::Cell spot_check(spice::Engine& eng, const kit::Corner& corner, const chr::CellRun& run,
                         const chr::LibertyRunOptions& lib_opt, const GridPos& at, double step_scale,
                         const std::string& netlist_override) {
  auto spec = chr::catalog_cell_spec(*run.cell, corner, run.bias);
  if (!netlist_override.empty()) spec.netlist = netlist_override;
  auto o = chr::cell_options(*run.cell, run.bias, lib_opt);
  o.transitions_s = {o.transitions_s.at(at.transition)};
  o.loads_f = {o.loads_f.at(at.load)};
  o.constraint_clock_s = {o.constraint_clock_s.at(at.constraint_clock)};
  o.constraint_data_s = {o.constraint_data_s.at(at.constraint_data)};
  o.max_step_s *= step_scale;
  o.step_ohm *= step_scale;
  o.constraint_step_fraction *= step_scale;
  // The spot check compares timing tables: the library's other statements (per-state leakage, pulse
  // width, re-measurement, error bound) are not re-run at the scaled step.
  o.leakage_states = o.pulse_width = o.remeasure = false;
  o.error_points = 0;
  return chr::characterize(eng, spec, o).cell;
}

}  // namespace ebcml::faults
