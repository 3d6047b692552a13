#pragma once
// `ebcml npn`: the npn13G2 device behind the CML latch models. Its VBIC parameters as read from the
// kit's card for each corner (kit/npn_params.h), f_T(I_C) and the peak-f_T current measured in
// ngspice (sizing/npn_ft.h; the CML delay grid spans 10-100 % of it), and the card's depletion
// capacitances checked against VBIC's op values (fit/npn_check.h). Writes reports/npn13g2.md; last
// line: RESULT npn corner= peak_ic_ma= peak_ft_ghz= cap_worst_pct=
#include <string>
#include <vector>

#include "deck/render.h"
#include "defaults.h"
#include "study/context.h"

namespace ebcml::study {

struct NpnOptions {
  std::vector<std::string> corners = defaults::kTtSsFfCorners;  // the first is the RESULT line's
  std::string report = deck::project_dir() + "/reports/npn13g2.md";
};

void npn_report(Context& ctx, const NpnOptions& o);

}  // namespace ebcml::study
