#pragma once
// `ebcml faults` as a step of `ebcml check`: the planted faults at a corner with the library grids
// of `ebcml liberty`, and the fields of its RESULT line.
#include <string>

#include "faults/fault_run.h"
#include "study/context.h"

namespace ebcml::study {

faults::FaultReport run_fault_check(Context& ctx, const std::string& corner_name);

// faults_caught=<k>/<n> baseline=<pass|FAIL> rep_delay_pct=<x> rep_constraint_ps=<y>
std::string fault_result_fields(const faults::FaultReport& r);

// The verdict of `ebcml faults`: an Error when more faults are missed than defaults::kMaxFaultsMissed or
// the baseline fails.
void judge_faults(const faults::FaultReport& r, const std::string& corner_name);

// `ebcml faults`: the table, the wall time and the RESULT line; an Error when a fault is missed or
// the baseline fails.
void fault_study(Context& ctx, const std::string& corner_name);

}  // namespace ebcml::study
