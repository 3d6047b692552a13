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
#include <set>
#include <string>
#include <tuple>
#include <vector>

namespace ebcml::liberty {

inline constexpr const char* kNegativeDelayReasonAttr = "ebcml_negative_delay_reason";
inline constexpr const char* kRemeasuredAttr = "ebcml_remeasured";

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
// The library-level `define` statements of both attributes, as written lines.
std::vector<std::string> arc_record_defines();

}  // namespace ebcml::liberty
