#pragma once
// `ebcml design` as a whole: the libraries of every corner, synthesis once (on the first corner's
// library), the level pass, the RTL reference, then every corner (run_design) in parallel. A
// hand-written netlist (`--netlist`) is taken as it is: no synthesis and no level pass, so a level
// violation in it is rejected by name before any tool times or simulates it.
#include <map>
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "design/design_run.h"
#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::design {

struct FlowOptions {
  std::string rtl, top, netlist, lib_dir, work_dir;
  std::vector<kit::Corner> corners;
  DesignOptions design;
  int cycles = 24;
  int jobs = 1;
};

struct FlowResult {
  DesignInput input;
  std::vector<std::string> libs;  // per corner
  std::vector<DesignRun> runs;    // per corner (error set when one failed)
};

FlowResult run_design_flow(spice::Engine& eng, const cells::Catalog& cat, const FlowOptions& o);

}  // namespace ebcml::design
