#pragma once
// Text of a design run for the terminal and reports/design-<top>.md: per corner OpenSTA (library
// alone) against ngspice on the same netlist (function, worst setup path, fmax, power), the netlist
// and its level shifters, the wire model, and as a cross-check only the divider's hand-off reading at
// the same corners (src/divider/handoff.h): the opening-edge setup measured in ngspice and injected
// into its Tcl, which this flow does not use.
#include <string>
#include <vector>

#include "design/design_flow.h"
#include "divider/divider_run.h"

namespace ebcml::design {

struct HandoffCrossCheck {
  std::vector<divider::DividerRun> runs;  // the rppd-load latch divider per corner
};

HandoffCrossCheck handoff_cross_check(spice::Engine& eng, const cells::Catalog& cat, const FlowOptions& o);

std::string design_summary(const FlowResult& f);
std::string design_report(const FlowResult& f, const HandoffCrossCheck& h, const FlowOptions& o, const std::string& cmdline);

}  // namespace ebcml::design
