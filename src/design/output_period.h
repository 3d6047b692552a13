#pragma once
// How many cycles a design without data inputs needs for its function check and fmax to see all it
// ever does: its outputs' sequence from the RTL simulation is eventually periodic (a finite state
// machine clocked with no input), and every state transition it makes appears once within the
// prefix plus one period. The report states how much of it a run covers. Measured on lfsr8: OpenSTA's
// worst path (q[4] through two level shifters and two XORs into q[0]) changes D for the first time in
// cycle 27 of its 255-cycle sequence; within the 24 default cycles it only returned D to its old value
// after a hazard, so ngspice's fmax never met it. Running all 255 costs ~10x the cycles and ~100x the
// deck's measurements (each meas scans the whole run), past the 900 s limit per ngspice process.
#include <optional>
#include <vector>

namespace ebcml::design {

// The number of cycles (the prefix before the sequence repeats, plus its period) over which
// `values` (values[k]: the outputs after edge k) shows every transition it makes, or nothing when its
// last three quarters do not repeat one period at least twice (so a period up to 3/8 of the run).
std::optional<int> cycles_to_repeat(const std::vector<std::vector<bool>>& values);

}  // namespace ebcml::design
