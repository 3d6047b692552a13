#pragma once
// Assembling the Liberty library of a corner run (liberty_run.h): the cells in catalog order and the
// header that states the conventions, grids, units, thresholds, criteria and what was measured.
#include <string>

#include "char/liberty_run.h"
#include "liberty/model.h"

namespace ebcml::chr {

// The library of a corner: cells in catalog order, pg pins on the family's supply, header comments
// stating tool and version, the conventions, grids, units, thresholds, constraint criteria and the
// measured resolution, each cell's Iss and Vswing, pin capacitance vs eq. (6.13).
liberty::Library corner_library(const CornerRun& r);

// The near-zero bound on constraint values (ps) the header states; must exceed the measured
// resolution plus the step check's difference (checked in corner_library).
inline constexpr double kConstraintAbsBound_s = 2e-12;

// Sidecar next to the .lib (ebcml_<corner>.c2q) that `ebcml libcheck` reads for its RESULT line.
std::string c2q_sidecar_text(const CornerRun& r);

}  // namespace ebcml::chr
