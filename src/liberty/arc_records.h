#pragma once
// What a library states about its own timing groups, as Liberty user attributes (issue 11). Both are
// strings on the timing group, declared once at library level so that OpenSTA and Yosys read them
// without a warning:
//
//   define (ebcml_negative_delay_reason, timing, string);
//   define (ebcml_remeasured, timing, string);
//   ...
//   timing () {
//     related_pin : "CK";
//     ebcml_negative_delay_reason : "<the measured reason, one line>";
//     ebcml_remeasured : "cell_rise[4][0] cell_rise[3][0] rise_constraint[2][1]";
//
// ebcml_negative_delay_reason: a negative value in this group's cell_rise / cell_fall is physical, for
// the reason given (non-empty). libcheck rejects a negative delay in a group without it.
//
// ebcml_remeasured: the characterizer re-ran each listed point at half the time step and the value
// reproduced: for a constraint, within the accuracy the header states ("Constraint values are
// accurate to +-A ps"); for a delay or transition, with the same sign of both input-transition steps
// that meet at the point. A point is TABLE[i] (1-D) or TABLE[i][j] (index_1 position i, index_2
// position j, both from 0), entries separated by blanks. libcheck accepts a non-monotonic step in
// input transition only when both of its points are listed, and a constraint point off the smooth
// surface (liberty/smooth_surface.h) only when it is listed.
//
// The measured error bound of the group (issue 11 item 8), four numbers:
//
//   define (ebcml_interp_error_ps, timing, float);
//   define (ebcml_interp_error_pct, timing, float);
//   define (ebcml_repeatability_ps, timing, float);
//   define (ebcml_error_points, timing, integer);
//
// ebcml_interp_error_ps: the worst |table interpolation - direct ngspice| over every table of the
// group at points off the grid (the midpoints between neighbouring index values), in ps; the
// interpolation is the bilinear one OpenSTA does between the four surrounding table points.
// ebcml_interp_error_pct: the same relative to the ngspice value, worst over the cell_* and *_transition
// tables (a delay group only; a constraint's value may be zero, so its bound is the ps figure).
// ebcml_repeatability_ps: the worst change of the direct values when those points are run again at
// half the time step (what the ngspice side of the comparison is known to).
// ebcml_error_points: how many off-grid points were measured.
#include <optional>
#include <set>
#include <string>
#include <tuple>
#include <vector>

namespace ebcml::liberty {

inline constexpr const char* kNegativeDelayReasonAttr = "ebcml_negative_delay_reason";
inline constexpr const char* kRemeasuredAttr = "ebcml_remeasured";
inline constexpr const char* kInterpErrorPsAttr = "ebcml_interp_error_ps";
inline constexpr const char* kInterpErrorPctAttr = "ebcml_interp_error_pct";
inline constexpr const char* kRepeatabilityPsAttr = "ebcml_repeatability_ps";
inline constexpr const char* kErrorPointsAttr = "ebcml_error_points";

// The measured error bound of one timing group (SI seconds; pct in percent).
struct ArcErrorBound {
  double worst_abs_s = 0;
  std::optional<double> worst_pct;  // delay groups only
  double repeat_s = 0;
  int points = 0;
};

struct TablePoint {
  std::string table;  // cell_rise, rise_transition, rise_constraint, ...
  size_t i1 = 0, i2 = 0;
  bool operator<(const TablePoint& o) const { return std::tie(table, i1, i2) < std::tie(o.table, o.i1, o.i2); }
};

// "cell_rise[3][0] rise_constraint[2]" -> points; Error "<where>: ebcml_remeasured entry '...' is not
// TABLE[i] or TABLE[i][j]" on a malformed entry.
std::set<TablePoint> parse_remeasured(const std::string& text, const std::string& where);
// The inverse, for the characterizer: two_d = the tables have an index_2.
std::string format_remeasured(const std::set<TablePoint>& points, bool two_d);
// The library-level `define` statements of every attribute above, as written lines.
std::vector<std::string> arc_record_defines();

}  // namespace ebcml::liberty
