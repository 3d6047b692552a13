#include "sta/report_path.h"

#include <regex>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::sta {

ReportPath parse_report_path(const std::string& report, const std::string& where) {
  // "   <cap> <slew> <delay> <time> ^ l4/CK (scl_dlatch_p)": the last number before the edge mark is
  // the time; ^ rise, v fall.
  static const std::regex pin_re(R"(^\s*(?:[-0-9.]+\s+)*([-0-9.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$)");
  static const std::regex arr_re(R"(^\s*([-0-9.]+)\s+data arrival time\s*$)");
  ReportPath p;
  for (auto& l : split_lines(report)) {
    std::smatch m;
    if (std::regex_match(l, m, arr_re)) {
      p.arrival_s = std::stod(m[1]) * 1e-12;
      if (p.pins.size() < 2) break;
      return p;
    }
    if (std::regex_match(l, m, pin_re)) p.pins.push_back({std::stod(m[1]) * 1e-12, m[2] == "^", m[3].str(), m[4].str()});
  }
  throw Error(2606, fmt::format("{}: no data path in the report_checks output", where));
}

}  // namespace ebcml::sta
