#pragma once
// Text of one divider run for the terminal, and reports/divider.md over all runs.
#include <string>
#include <vector>

#include "divider/divider_run.h"

namespace ebcml::divider {

std::string run_summary(const DividerRun& r);
std::string divider_report(const std::vector<DividerRun>& runs, const std::string& cmdline);

}  // namespace ebcml::divider
