#include "liberty/arc_records.h"

#include <regex>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::liberty {

std::set<TablePoint> parse_remeasured(const std::string& text, const std::string& where) {
  static const std::regex re(R"(([A-Za-z_]\w*)\[(\d+)\](?:\[(\d+)\])?)");
  std::set<TablePoint> out;
  std::smatch m;
  for (auto& e : split_ws(text)) {
    if (!std::regex_match(e, m, re))
      throw Error(2401, fmt::format("{}: {} entry '{}' is not TABLE[i] or TABLE[i][j]", where, kRemeasuredAttr, e));
    out.insert({m[1], std::stoul(m[2]), m[3].matched ? std::stoul(m[3]) : 0});
  }
  return out;
}

std::string format_remeasured(const std::set<TablePoint>& points, bool two_d) {
  std::string s;
  for (auto& p : points) {
    s += (s.empty() ? "" : " ") + fmt::format("{}[{}]", p.table, p.i1);
    if (two_d) s += fmt::format("[{}]", p.i2);
  }
  return s;
}

std::vector<std::string> arc_record_defines() {
  return {fmt::format("define ({}, timing, string);", kNegativeDelayReasonAttr),
          fmt::format("define ({}, timing, string);", kRemeasuredAttr),
          fmt::format("define ({}, timing, float);", kInterpErrorPsAttr),
          fmt::format("define ({}, timing, float);", kInterpErrorPctAttr),
          fmt::format("define ({}, timing, float);", kRepeatabilityPsAttr),
          fmt::format("define ({}, timing, integer);", kErrorPointsAttr)};
}

}  // namespace ebcml::liberty
