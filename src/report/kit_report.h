#pragma once
// reports/kitref.md: the kit reference in short. How each timing_type is measured; per cell kind x
// timing_type x corner x netlist kind the number of tables, the median of their medians, the worst
// table median and the worst point (named); constraints' absolute differences beside (2 ps rule);
// wall and CPU time per corner library; the clock and reset pin capacitances, rise and fall apart;
// the cells without timing and the cells that failed; last line the RESULT.
#include <string>

#include "char/kit_study.h"

namespace ebcml::report {

std::string kit_report(const chr::KitStudyResult& r, const chr::KitStudyOptions& o, const std::string& result_line);
void write_kit_report(const std::string& path, const chr::KitStudyResult& r, const chr::KitStudyOptions& o);

// The RESULT line of a study (also the report's last line).
std::string kit_result_line(const chr::KitStudyResult& r, int corners, bool extracted);

}  // namespace ebcml::report
