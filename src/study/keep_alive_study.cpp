#include "study/keep_alive_study.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "deck/render.h"
#include "fit/keep_alive.h"
#include "util/text.h"

namespace ebcml::study {

void keep_alive_study(Context& ctx, const KeepAliveOptions& o) {
  auto cat = cells::load_catalog(cells::default_catalog_path());
  auto r = fit::run_keep_alive(*ctx.engine, ctx.corner(o.corner), cat.cell(o.cell));
  std::string md = fit::keep_alive_markdown(r);
  std::string path = o.report.empty() ? deck::project_dir() + "/reports/keep-alive-" + r.cell + ".md" : o.report;
  write_file_atomic(path, md);
  fmt::print("{}report {}\n", md, path);
  double lo = 1e9, hi = -1e9, sw = -1e9;
  for (auto& p : r.points) lo = std::min(lo, p.change_pct()), hi = std::max(hi, p.change_pct());
  for (size_t k = 0; k < r.iss.size(); ++k)
    sw = std::max(sw, 100 * (std::fabs(r.ka[k].v_hold_against) / std::fabs(r.plain[k].v_hold_against) - 1));
  fmt::print("RESULT cell={} corner={} ckq_change_pct_min={:.1f} ckq_change_pct_max={:.1f} swing_against_change_pct={:.1f}\n",
             r.cell, r.corner, lo, hi, sw);
}

}  // namespace ebcml::study
