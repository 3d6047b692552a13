#pragma once
// `ebcml divider`: the divide-by-4 of four SCL D latches timed by OpenSTA (our Liberty, the project's
// SPEF) against ngspice at transistor level, per corner and latch variant: worst path and maximum
// toggle frequency (src/divider/). Writes reports/divider.md. Last line per corner and variant:
// RESULT corner=<c> variant=<v> path_err_pct=<x> fmax_err_pct=<y> fmax_spice_ghz=<f>
#include <string>
#include <vector>

#include "defaults.h"
#include "divider/divider_run.h"
#include "report/gaps.h"
#include "study/context.h"

namespace ebcml::study {

struct DividerStudyOptions {
  std::vector<std::string> corners = defaults::kTtSsFfCorners;
  std::vector<std::string> variants{"p", "r"};
  std::string lib_dir, report, work_dir;  // "": characterise the latch; reports/divider.md; $EBCML_WORK/divider
  bool no_report = false;
};

// A failing corner/variant is reported and the others still run; then an Error names the count. After
// the RESULT lines and the report, the verdict: a bounded figure outside its bound with no row in
// GAPS.md is an Error naming the field and its value, as in `ebcml check`.
void divider_study(Context& ctx, const DividerStudyOptions& o);

// The verdict on the bounded figures of the runs (study/check_fields.h: divider_fields over the
// runs that finished, errors in % signed worst by magnitude): one line per field outside its bound
// with no row in GAPS.md (key check:<field>); the ones with a row go to `known`.
std::vector<std::string> divider_verdict(const std::vector<divider::DividerRun>& runs,
                                         const std::vector<report::Gap>& gaps, std::vector<std::string>* known);

}  // namespace ebcml::study
