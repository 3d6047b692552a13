#pragma once
// Two readings of a table that the library's own checks and the characterizer must make the same way:
// the bilinear interpolation OpenSTA does between the four surrounding points (linear extrapolation
// outside the index), and the non-monotonic steps along one line of a table (libcheck's slew_step).
#include <utility>
#include <vector>

#include "liberty/model.h"

namespace ebcml::liberty {

// The table at (x1, x2) (x2 ignored for a 1-D table), interpolated between its neighbouring index
// values, linearly extrapolated beyond the first and last.
double interpolate(const Table& t, double x1, double x2);

// The steps of `line` (values in order of increasing index) whose sign is opposite to the previous
// non-zero step's: each as the positions (k - 1, k) of the step's two points.
std::vector<std::pair<size_t, size_t>> reversed_steps(const std::vector<double>& line);

}  // namespace ebcml::liberty
