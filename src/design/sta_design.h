#pragma once
// The design in OpenSTA (tcl/design.tcl) from the library alone: Liberty, the SPEF of wires.h and
// ordinary SDC. Minimum period by bisection on the worst setup slack; at the report period the worst
// setup path, the worst hold path and report_power. Any Warning/Error line of OpenSTA, or a driver
// the SPEF leaves unannotated, is an Error naming the log.
#include <string>
#include <vector>

#include "sta/report_path.h"
#include "sta/timing_spec.h"

namespace ebcml::design {

struct StaInputs {
  std::vector<std::string> libs;
  std::string verilog, spef, top, clock;
  const sta::TimingSpec* spec = nullptr;  // its design SDC and derates
  double treport_s = 0;  // 0: the spec's report_period_factor x the minimum period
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
  // Pins outside the Liberty's max_transition / max_capacitance at the report period (report_check_types
  // -violators): a slew or load beyond the characterised index, which OpenSTA would extrapolate.
  int limit_violations = 0;
  std::string log;                // file holding OpenSTA's output
  std::string sdc;                // OpenSTA's write_sdc at the report period
};

StaDesign run_sta_design(const StaInputs& in, const std::string& work_dir);

// The activity OpenSTA's report_power is given for one pin: an instance output ("u7/Q") or a data
// input port ("en"), edges per clock cycle and the fraction of the time high.
struct PinActivity {
  std::string name;
  bool port = false;
  double edges_per_cycle = 0;
  double duty = 0;
};

// report_power (tcl/design_power.tcl) at period `in.treport_s` with these activities (the clock's own
// is two edges per period at duty 0.5). Error naming the log when OpenSTA did not take an activity as
// given (origin not "user") or left an instance input without one.
struct StaPower {
  double internal_w = 0, switching_w = 0, leakage_w = 0, power_w = 0;
  double dynamic_w() const { return internal_w + switching_w; }
  std::string log;
};
StaPower run_sta_power(const StaInputs& in, const std::vector<PinActivity>& activity, const std::string& work_dir);

// Its parser (public for the tests): the Total line and the EBC_ACT lines, checked against `activity`.
StaPower parse_sta_power(const std::string& out, const std::vector<PinActivity>& activity, const std::string& where);

// Parsers of tcl/design.tcl's output (public for the tests).
StaPathReport parse_path_report(const std::string& text, double din_s, const std::string& where);
void parse_power(const std::string& text, StaDesign& r, const std::string& where);

}  // namespace ebcml::design
