#pragma once
// The design in OpenSTA (tcl/design.tcl) from the library alone: Liberty, the SPEF of wires.h and
// ordinary SDC. Minimum period by bisection on the worst setup slack; at the report period the worst
// setup path, the worst hold path and report_power. Any Warning/Error line of OpenSTA, or a driver
// the SPEF leaves unannotated, is an Error naming the log.
#include <string>
#include <vector>

#include "sta/report_path.h"

namespace ebcml::design {

struct StaInputs {
  std::vector<std::string> libs;
  std::string verilog, spef, top, clock;
  double tck_s = 20e-12, tin_s = 20e-12, din_s = 30e-12, cout_f = 5e-15;
  double treport_s = 0;  // 0: 1.1 x the minimum period
};

struct StaPathReport {
  sta::ReportPath path;
  double launch_s = 0;  // the launching clock edge at the start pin (the clock source for an input)
  double slack_s = 0;
  std::string text;     // report_checks output
  double delay_s() const { return path.arrival_s - launch_s; }
  const sta::ReportPin& start() const { return path.pins.front(); }
  const sta::ReportPin& end() const { return path.pins.back(); }
};

struct StaDesign {
  double tmin_s = 0;              // bisection on the worst setup slack
  double clock_min_period_s = 0;  // report_clock_min_period (register-to-register paths), 0 if none
  double treport_s = 0;
  StaPathReport setup, hold;
  double power_w = 0, internal_w = 0, switching_w = 0, leakage_w = 0;  // report_power Total
  std::string log;                // file holding OpenSTA's output
};

StaDesign run_sta_design(const StaInputs& in, const std::string& work_dir);

// Parsers of tcl/design.tcl's output (public for the tests).
StaPathReport parse_path_report(const std::string& text, double din_s, const std::string& where);
void parse_power(const std::string& text, StaDesign& r, const std::string& where);

}  // namespace ebcml::design
