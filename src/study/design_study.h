#pragma once
// `ebcml design RTL.v`: Yosys maps the RTL onto our Liberty, OpenSTA times it from the library alone,
// ngspice runs the same netlist at transistor level and the two are compared (src/design/). Writes
// reports/design-<top>.md. Last line per corner:
// RESULT design=<top> corner=<c> function=pass path_err_pct=<x> fmax_err_pct=<y> power_err_pct=<z>
// dynamic_power_err_pct=<d> cells=<n> limit_violations=<v>
#include <string>
#include <vector>

#include "defaults.h"
#include "design/design_flow.h"
#include "report/gaps.h"
#include "study/context.h"

namespace ebcml::study {

struct DesignStudyOptions {
  design::FlowOptions flow;  // corners are filled from `corners`
  std::vector<std::string> corners = defaults::kTtSsFfCorners;
  std::string report;        // "": reports/design-<top>.md of the project
  bool no_report = false, no_fmax = false, no_handoff = false;
  double max_step_ps = 0;    // 0: DesignOptions' default
};

// A failing corner is reported and the others still run; then an Error names the count. After the
// RESULT lines and the report, the verdict: a bounded figure outside its bound with no row in GAPS.md
// is an Error naming the field and its value, as in `ebcml check`.
void design_study(Context& ctx, DesignStudyOptions o);

// The verdict on the bounded figures of the runs (study/check_fields.h: design_fields over the
// runs that finished, errors in % signed worst by magnitude): one line per field outside its bound
// with no row in GAPS.md (key check:<field>); the ones with a row go to `known`.
std::vector<std::string> design_verdict(const std::vector<design::DesignRun>& runs, const std::vector<report::Gap>& gaps,
                                        std::vector<std::string>* known);

}  // namespace ebcml::study
