#pragma once
// Planted faults (issue 7, use case 5): each fault is planted in one place (a cell netlist, the
// library, or the fitted delay model), only what it touches is characterised again, and it must be
// caught by a value on its named arc lying outside a tolerance that comes from measured
// repeatability, not by a simulator or reader error. The unplanted baseline must pass the same
// comparisons.
//
// Repeatability: the cells are characterised once more at two grid positions R with half the time
// step (faults/spot_check.h) and compared with the library: the worst relative difference of delays
// and transitions, the worst absolute difference of constraints, the latter at least the widest
// final bisection bracket of the library (a constraint is known to one bracket: two runs that find
// the same boundary may still report passing ends one bracket apart). Tolerances are 3x those.
// Every check then compares at another grid position C, so the baseline is not judged on the
// points that set its own tolerance.
#include <string>
#include <vector>

#include "char/liberty_run.h"
#include "faults/fault_report.h"

namespace ebcml::faults {

// The cells the faults touch (scl_buf_r, scl_inv_r, scl_and2_r, scl_dlatch_r, scl_dlatch_p,
// scl_dff_r; `lo.cells` is replaced by them) get their library from run_corner with `lo`'s grids
// (served from the cache after `ebcml liberty` or `ebcml check`).
FaultReport run_faults(spice::Engine& eng, const kit::Corner& corner, const cells::Catalog& cat,
                       chr::LibertyRunOptions lo, const std::string& work_dir);

}  // namespace ebcml::faults
