#pragma once
// The divider in OpenSTA (tcl/divider.tcl): Verilog and SPEF written from the DividerNetlist, the
// latch and pair-swap libraries read, the minimum period bisected from the Liberty alone (OpenSTA's own
// latch checks, time borrowing, with the clock pins' min_pulse_width), without that check, and under
// the hand-off reading (a cross-check: no borrowing, opening-edge setup per latch as setup uncertainty
// on its CK pin), and the worst path at a relaxed period (twice the Liberty-alone minimum). Any Warning/Error line
// from OpenSTA is an error naming its log.
#include <string>
#include <vector>

#include "divider/divider_netlist.h"
#include "divider/handoff.h"
#include "divider/spice_divider.h"

namespace ebcml::divider {

struct StaPath {
  PathEnds ends;
  double launch_s = 0;   // launching clock edge time
  double arrival_s = 0;  // data arrival time at the endpoint
  double delay_s() const { return arrival_s - launch_s; }
  std::string report;    // report_checks text
};

// report_power's Total row (W) at the path report's period.
struct StaPower {
  double internal_w = 0, switching_w = 0, leakage_w = 0, total_w = 0;
};

struct StaResult {
  double tmin_borrow_s = 0;     // OpenSTA's latch checks as they are, no min_pulse_width check
  double tmin_borrow_pw_s = 0;  // from the Liberty alone: the same with the clock pins' min_pulse_width
  double tmin_handoff_s = 0;    // cross-check: no borrowing, opening-edge setup
  double tmin_margin_s = 0;   // the same with the margin alone (no CK->Q pushout in the setup)
  double tpath_s = 0;         // period of the path report
  StaPath path;
  StaPower power;             // report_power at tpath_s
  std::string log;            // sta's whole output
  std::string work_dir;       // Verilog, SPEF, log
  std::string sdc;            // OpenSTA's write_sdc at the path report's period
};

StaResult run_sta_divider(const DividerNetlist& d, const std::vector<std::string>& libs,
                          const std::vector<HandoffSetup>& handoff, const sta::TimingSpec& spec, double tpath_s,
                          const std::string& work_dir);

// Parsers of tcl/divider.tcl's output (public for the tests).
double parse_tmin(const std::string& out, const std::string& model, const std::string& where);
StaPath parse_path(const std::string& report, const std::string& where);
StaPower parse_power(const std::string& out, const std::string& where);

}  // namespace ebcml::divider
