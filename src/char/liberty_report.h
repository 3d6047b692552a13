#pragma once
// reports/liberty.md, written by `ebcml liberty`: per corner the cells, arcs, both constraint
// criteria side by side, pin capacitance against eq. (6.13), clock-to-Q against eq. (6.14) and the
// run time.
#include <string>
#include <vector>

#include "char/liberty_run.h"

namespace ebcml::chr {

// `libs`: the written .lib path of each run (same order).
std::string liberty_report(const std::vector<CornerRun>& runs, const std::vector<std::string>& libs,
                           const std::string& command_line);

}  // namespace ebcml::chr
