#pragma once
// OpenSTA's report_parasitic_annotation in a script's output ("Found 0 unannotated drivers." and
// "Found 0 partially unannotated drivers."): every driver must carry the SPEF's parasitics, else the
// timer's numbers are not those of the wires ngspice runs.
#include <string>

namespace ebcml::sta {

// Throws naming the log when a count is not 0 or the two counts are missing.
void require_spef_annotated(const std::string& output, const std::string& log, const std::string& spef);

}  // namespace ebcml::sta
