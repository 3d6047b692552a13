#pragma once
// The smooth surface a constraint table is judged against (libcheck, issue 11): the least-squares
// quadratic c(x, y) = p0 + p1 x + p2 y + p3 x^2 + p4 x y + p5 y^2 over the table's own grid
// (x = index_1, y = index_2, each scaled to [0, 1]); a term is dropped when its axis has too few
// points to carry it (x^2 needs 3 values of x, x y needs 2 of each; a 1-D table is p0 + p1 x + p3 x^2).
// A bisection result off this surface by more than the stated accuracy is a jump the grid cannot
// interpolate, not a physical curvature: on 3x3 grids the quadratic leaves 3 degrees of freedom, so
// it follows any curvature a slew can cause and only an isolated point can stand out.
#include <optional>
#include <set>
#include <utility>
#include <vector>

#include "liberty/model.h"

namespace ebcml::liberty {

// values[i][j] - fit(i, j), in the table's units, the fit made without the `excluded` points (i, j)
// (points re-measured and confirmed: a real step must not drag the surface away from its neighbours);
// nullopt when the fit has no more points than terms (nothing to judge: the surface passes through
// every point). A 1-D table's points are (i, 0).
std::optional<std::vector<std::vector<double>>> smooth_surface_residuals(
    const Table& t, const std::set<std::pair<size_t, size_t>>& excluded = {});

}  // namespace ebcml::liberty
