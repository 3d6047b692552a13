#pragma once
// `ebcml divider`: the divide-by-4 of four SCL D latches timed by OpenSTA (our Liberty, the project's
// SPEF) against ngspice at transistor level, per corner and latch variant: worst path and maximum
// toggle frequency (src/divider/). Writes reports/divider.md. Last line per corner and variant:
// RESULT corner=<c> variant=<v> path_err_pct=<x> fmax_err_pct=<y> fmax_spice_ghz=<f>
#include <string>
#include <vector>

#include "defaults.h"
#include "study/context.h"

namespace ebcml::study {

struct DividerStudyOptions {
  std::vector<std::string> corners = defaults::kTtSsFfCorners;
  std::vector<std::string> variants{"p", "r"};
  std::string lib_dir, report, work_dir;  // "": characterise the latch; reports/divider.md; $EBCML_WORK/divider
  bool no_report = false;
};

// A failing corner/variant is reported and the others still run; then an Error names the count.
void divider_study(Context& ctx, const DividerStudyOptions& o);

}  // namespace ebcml::study
