#pragma once
// GAPS.md: the one list of unmet figures (one row per figure: id, figure, bound, measured, command,
// issue, key). `ebcml check` consults it for its bounded RESULT fields: a field outside its bound
// passes CI only when a row names it (key `check:<field>`), and is then reported by that row's id.
#include <cmath>
#include <optional>
#include <string>
#include <vector>

namespace ebcml::report {

struct Gap {
  std::string id;       // G1, G2, ...
  std::string figure;
  std::string bound;
  std::string measured;
  std::string command;
  std::string issue;
  std::string key;      // "check:<field>" or "-"
};

// Reads the table of GAPS.md; throws Error naming the file and line on a malformed row or a
// repeated id.
std::vector<Gap> load_gaps(const std::string& path);
std::string default_gaps_path();  // <project>/GAPS.md

// Which side of its bound a field passes on: upper value <= bound, lower value >= bound, both
// |value| <= bound (a signed error, judged on both sides: -12 % is as far out as +12 %). A NaN value
// passes on no side.
enum class Side { upper, lower, both };

// A bounded field of a RESULT line and the verdict on it.
struct BoundedField {
  std::string field;  // RESULT field name, e.g. playback_worst_pct
  double value = 0;
  double bound = 0;
  Side side = Side::upper;
  bool passes() const {
    switch (side) {
      case Side::lower: return value >= bound;
      case Side::both: return std::fabs(value) <= bound;
      case Side::upper: break;
    }
    return value <= bound;
  }
};

// For a field outside its bound: the row whose key is check:<field>, if any.
std::optional<Gap> gap_for(const std::vector<Gap>& gaps, const std::string& field);

// The fields that are outside their bound and have no row, as one-line failures; the ones with a
// row go to `known` as "field=value (bound) -> Gn".
std::vector<std::string> judge_fields(const std::vector<BoundedField>& fields, const std::vector<Gap>& gaps,
                                      std::vector<std::string>* known);

}  // namespace ebcml::report
