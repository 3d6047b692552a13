#pragma once
// CellSpec of one of our cells (cells/cells.yaml) at a corner: the netlist's own sizes (its parameter
// defaults are the tt-sized nominal point) with the tail bias that Sizer::library_bias solved at
// this corner, as a bias generator holding Iss (or, PMOS loads, the swing) would set it. Pins are
// differential pairs (X_P/X_N = pin X); upper-level inputs swing between the supply and supply - Vswing/2, lower-level ones
// sit level_shift_v below (book §2.5 series gating, reports/static-levels.md). An inverter is the
// buffer's netlist with its output pair read the other way round.
#include <string>

#include "cells/catalog.h"
#include "cells/cell_spec.h"
#include "kit/corner.h"
#include "sizing/sizer.h"

namespace ebcml::chr {

// `bias`: Sizer::library_bias() of this cell at `corner` (the measured swing sets the logic levels, the
// solved vbn / vbs the bias ports). VBP of cml_latch_p is VCC - 1.2 V (cells/cml_latch_p.sp).
cells::CellSpec catalog_cell_spec(const cells::Cell& cell, const kit::Corner& corner, const sizing::SizedPoint& bias);

// The levels of input `pin` (upper or lower) for a differential swing `vswing_v` at supply `vsup_v`.
cells::LogicLevels pin_levels(const cells::Cell& cell, const std::string& pin, double vsup_v, double vswing_v);

}  // namespace ebcml::chr
