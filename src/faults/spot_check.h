#pragma once
// A one-point characterisation of a cell: every arc, clock-to-Q and constraint of the cell at one
// position of the library's grids, with the largest time step scaled (0.5: an independent
// re-measurement of what the library holds), optionally on a planted copy of its netlist.
#include <string>

#include "char/liberty_run.h"

namespace ebcml::faults {

struct GridPos {
  size_t transition = 0, load = 0;          // delay tables: index_1, index_2
  size_t constraint_clock = 0, constraint_data = 0;  // constraint tables: index_1, index_2
};

liberty::Cell spot_check(spice::Engine& eng, const kit::Corner& corner, const chr::CellRun& run,
                         const chr::LibertyRunOptions& lib_opt, const GridPos& at, double step_scale,
                         const std::string& netlist_override = "");

}  // namespace ebcml::faults
