#pragma once
// A cell from its CellSpec to a liberty::Cell: every combinational arc (tran_arc sweeps), the
// sequential arcs (clock-to-Q, D->Q of a latch) and the setup/hold constraints (bisection), the
// input pin capacitances; independent sweeps run in parallel on run_pool. A failed point is an
// error naming its deck; nothing gets a default value.
#include <map>
#include <string>
#include <vector>

#include "cells/cell_spec.h"
#include "char/char_options.h"
#include "char/constraint.h"
#include "liberty/model.h"
#include "spice/engine.h"

namespace ebcml::chr {

struct CellResult {
  liberty::Cell cell;
  // Both criteria of every constraint table (Liberty carries the pushout one).
  std::vector<ConstraintTable> constraints;
  // Per input pin: capacitance from rising and from falling edges (median over the grid), F.
  std::map<std::string, std::pair<double, double>> pin_cap_rise_fall_f;
  // Wall time of every job (sweep session or cached read), for run-time reports.
  std::vector<std::pair<std::string, double>> job_wall_s;
};

CellResult characterize(spice::Engine& eng, const cells::CellSpec& c, const CharOptions& o);

}  // namespace ebcml::chr
