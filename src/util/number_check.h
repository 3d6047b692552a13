#pragma once
// Numbers that a user gives (an option, --set, a grid) or a file holds (corners.yaml, cells.yaml, a
// Liberty table) are finite and within a stated magnitude for their unit (defaults::Magnitude):
// inf and nan would pass a positivity check and reach a deck, and 1e300 overflows what is built on it.
#include <optional>
#include <string>
#include <string_view>

#include "defaults.h"

namespace ebcml {

// "" when `value` is finite and |value| <= m.max_abs; else the cause, naming `text` (the value as
// given): "inf is not a finite number", "1e300 is out of range: |x| at most 1 A".
std::string number_problem(double value, const std::string& text, const defaults::Magnitude& m);

// Throws Error "<where>: <cause>" when number_problem finds one.
void check_number(double value, const std::string& text, const defaults::Magnitude& m, const std::string& where);

// The number `text` spells, as parse_number reads it (a SPICE scale suffix allowed), and also inf,
// nan and an overflow (1e400 reads as inf), which parse_number refuses, so that they can be named;
// nullopt when the text is no number at all.
std::optional<double> read_number(std::string_view text);

}  // namespace ebcml
