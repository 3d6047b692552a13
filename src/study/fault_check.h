#pragma once
// `ebcml faults` as a step of `ebcml check`: the planted faults at a corner with the library grids
// of `ebcml liberty`, and the fields of its RESULT line.
#include <string>

#include "cli/context.h"
#include "faults/fault_run.h"

namespace ebcml::cli {

faults::FaultReport run_fault_check(Context& ctx, const std::string& corner_name);

// faults_caught=<k>/<n> baseline=<pass|FAIL> rep_delay_pct=<x> rep_constraint_ps=<y>
std::string fault_result_fields(const faults::FaultReport& r);

}  // namespace ebcml::cli
