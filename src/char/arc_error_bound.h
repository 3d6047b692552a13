#pragma once
// The measured error bound of an arc (issue 11 item 8): ngspice run directly at points off the grid,
// the midpoints between neighbouring index values (every one in a full run, a few per table in CI),
// against the table's bilinear interpolation there (liberty/table_math.h: what OpenSTA reads between
// grid points). The worst |interpolation - ngspice| over the arc's tables is the bound written on the
// timing group (liberty/arc_records.h), beside the repeatability: the first few of those points run
// again at half the time step.
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "char/tran_arc.h"
#include "liberty/arc_records.h"
#include "liberty/model.h"

namespace ebcml::chr {

// The arc's tables by name at a list of points (x1 = index_1, x2 = index_2, step scale), one map per point.
using TableMeasurer =
    std::function<std::vector<std::map<std::string, double>>(const std::vector<ArcPoint>&, const std::string& name)>;

struct ErrorSample {
  std::string table;
  double x1 = 0, x2 = 0;
  double direct = 0, interp = 0;
  double pct = 0;  // relative (see defaults::kCiErrorPoints' note): only for delay and transition tables
};

struct ErrorBoundResult {
  liberty::ArcErrorBound bound;
  std::vector<ErrorSample> samples;
};

// The midpoints of a grid (index_1 x index_2, arithmetic), `count` of them (-1: all) in a fixed order
// that spreads the first few over the table (its corners and middle).
std::vector<std::pair<double, double>> midpoints(const liberty::Table& t, int count);

// The points to run: the midpoints at the full step, then the first defaults::kCiErrorPoints of them
// again at half the step (the repeatability).
struct ErrorPlan {
  std::vector<ArcPoint> points;
  size_t midpoints = 0;
};
ErrorPlan plan_error_points(const liberty::Table& grid, int count);

// The bound from the measured points (one map per plan point); `tables` share the plan's grid.
// `relative`: the tables are delays/transitions (pct is computed).
ErrorBoundResult finish_error_bound(const std::vector<std::pair<std::string, const liberty::Table*>>& tables,
                                    const ErrorPlan& plan, const std::vector<std::map<std::string, double>>& measured,
                                    bool relative);

// plan + measure (one call) + finish.
ErrorBoundResult measure_error_bound(const std::vector<std::pair<std::string, const liberty::Table*>>& tables,
                                     const TableMeasurer& measure, int count, bool relative);

// The four tables of a delay arc by name, as a TableMeasurer over a PointMeasurer.
TableMeasurer delay_tables(std::function<std::vector<PointEdges>(const std::vector<ArcPoint>&, const std::string&)> f);

}  // namespace ebcml::chr
