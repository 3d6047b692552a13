#pragma once
// The clock-to-Q model comparison (book eq. 6.14 against ngspice) travels from `ebcml liberty` to
// `ebcml libcheck` in a sidecar next to each library: <dir>/<stem>.c2q, text lines, '#' comments
// and one line "c2q_model_worst_pct <number|na>".
#include <optional>
#include <string>
#include <vector>

namespace ebcml::sta {

// Worst value over the sidecars of the given .lib files; a library without a sidecar (or with
// "na") does not contribute; nullopt when none does. A malformed sidecar is an Error naming it.
std::optional<double> c2q_model_worst_pct(const std::vector<std::string>& lib_paths);

std::string c2q_sidecar_path(const std::string& lib_path);

}  // namespace ebcml::sta
