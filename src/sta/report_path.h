#pragma once
// The data path of one OpenSTA report_checks (full format): the pins with their time and edge up to
// the "data arrival time" line. Shared by the divider (src/divider/sta_divider.h) and the design flow
// (src/design/sta_design.h).
#include <string>
#include <vector>

namespace ebcml::sta {

struct ReportPin {
  double time_s = 0;
  bool rise = true;   // ^ rise, v fall
  std::string pin;    // "u5/D", or a port name
  std::string cell;   // "scl_dff_r", or "in" / "out" for a port
};

struct ReportPath {
  std::vector<ReportPin> pins;  // in path order, the launching clock pin first when there is one
  double arrival_s = 0;
};

// Error naming `where` when there is no data path with at least two pins.
ReportPath parse_report_path(const std::string& report, const std::string& where);

}  // namespace ebcml::sta
