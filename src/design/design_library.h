#pragma once
// The Liberty a design is mapped onto and timed with at a corner: DIR/ebcml_<corner>.lib of
// `ebcml liberty -o DIR` when given (it must hold the level shifter), else the cells a design uses
// characterised here through the same engine call as `ebcml liberty` (chr::run_corner, its default
// grids), written to the work folder. Also the tail bias of each cell at the corner
// (Sizer::library_bias: the vbn the Liberty was characterised with), for the deck's bias sources.
#include <map>
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "deck/render.h"
#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::design {

// The cells of the design family: what synthesis may use (rppd-load SCL) plus the level shifter.
const std::vector<std::string>& design_cells();

std::string design_library(spice::Engine& eng, const kit::Corner& corner,
                           const cells::Catalog& cat, const std::string& lib_dir, const std::string& out_dir, int jobs);

struct CellBias {
  double vbn_v = 0;
  double vswing_v = 0;
};
std::map<std::string, CellBias> cell_biases(spice::Engine& eng, const kit::Corner& corner, const cells::Catalog& cat,
                                            const std::vector<std::string>& cell_names);

}  // namespace ebcml::design
