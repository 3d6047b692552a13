#pragma once
// A delay below zero is written only with its measured reason beside it (a note in the cell, which the
// writer puts as a comment there and reports/liberty.md lists): where the output crossed its 50 % point
// on the related pin's ramp, and for a latch's clock arc the static clock threshold that explains it.
// require_negative_delay_reasons refuses a cell that has a negative delay without its note.
#include <optional>
#include <string>
#include <string_view>

#include "liberty/model.h"

namespace ebcml::chr {

// Related pin's differential voltage at the moment the output crossed its zero, per point of the
// cell_rise / cell_fall tables (same grid).
struct CrossLevels {
  liberty::Table rise_v, fall_v;
};

// The note key of the arc related -> output: the prefix and "CK->Q".
inline constexpr std::string_view kNegativeDelayPrefix = "negative delay ";
std::string negative_delay_key(const std::string& related, const std::string& output);

// The note for an arc with values below zero, or nullopt when it has none. `amplitude_v`: the related
// pin's differential voltage runs from -amplitude_v to +amplitude_v. `threshold_v`: the latch's static
// clock threshold (clock arcs of latches).
std::optional<std::string> negative_delay_note(const liberty::TimingArc& arc, const std::string& output,
                                               const CrossLevels& levels, double amplitude_v,
                                               std::optional<double> threshold_v);

// Throws Error naming the cell and arc when a cell_rise or cell_fall value is below zero without its note.
void require_negative_delay_reasons(const liberty::Cell& cell, const std::string& netlist);

}  // namespace ebcml::chr
