#pragma once
// `ebcml keep-alive [CELL]`: the keep-alive bias split of Kakani-Dai-Jaeger on the npn13G2 CML latch
// (fit/keep_alive.h), delay and swing against the plain latch; writes reports/keep-alive-CELL.md.
// Last line: RESULT cell= corner= ckq_change_pct_min= ckq_change_pct_max= swing_against_change_pct=
#include <string>

#include "defaults.h"
#include "study/context.h"

namespace ebcml::study {

struct KeepAliveOptions {
  std::string cell = "cml_latch_r";  // or cml_latch_p
  std::string corner = defaults::kCorner;
  std::string report;  // "" -> reports/keep-alive-CELL.md of the project
};

void keep_alive_study(Context& ctx, const KeepAliveOptions& o);

}  // namespace ebcml::study
