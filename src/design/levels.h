#pragma once
// Logic levels on a mapped netlist (DESIGN.md "Levels"). An SCL output swings at the upper levels
// (supply .. supply - Vswing/2 per side); the lower pair of a series-gated cell (B of scl_and2 and
// scl_xor2, S of scl_mux2, CK of scl_dlatch and scl_dff) needs its input level_shift_v lower
// (cells/cells.yaml). Synthesis knows nothing of levels and joins any output to any input, so after
// mapping this pass gives every net that feeds a lower-level pin one level shifter (scl_ls_r: output
// levels shifted by a common-mode resistor) and moves the lower-level loads onto its output. The clock
// port is driven at the lower levels (as in the Liberty's CK characterisation); the other input
// ports and the output ports are upper-level.
//
// check_levels is the gate every netlist passes before OpenSTA or ngspice sees it: a lower-level pin
// on an upper-level net, or an upper-level pin on a lower-level net, is an Error naming the
// instance, the pin, the net and its driver.
#include <string>

#include "cells/catalog.h"
#include "design/netlist.h"

namespace ebcml::design {

inline constexpr const char* kLevelShifter = "scl_ls_r";

// "upper" or "lower": the level a net's driver gives.
std::string driver_level(const Netlist& n, const cells::Catalog& cat, const NetUse& use, const std::string& clock_port);

// Inserts the shifters (instances ls<k>, nets nls<k>); returns how many.
int insert_level_shifters(Netlist& n, const cells::Catalog& cat, const std::string& clock_port);

// Throws Error on the first pin whose level differs from its net's (the line counts the others).
void check_levels(const Netlist& n, const cells::Catalog& cat, const std::string& clock_port);

}  // namespace ebcml::design
