#include "study/kitref_study.h"

#include <algorithm>
#include <set>

#include "report/kit_report.h"
#include "util/text.h"

namespace ebcml::study {

std::string KitrefSummary::result_line() const { return report::kit_result_line(result, corners, extracted); }

std::vector<std::string> failed_kit_runs(const chr::KitStudyResult& r) {
  std::set<std::string> runs;
  for (auto& [tag, error] : r.failed) {
    // The tag starts with "corner netlist cell"; what follows (a pin's capacitance states) is the same run.
    const auto w = split_ws(tag);
    runs.insert(w.size() < 3 ? tag : w[0] + " " + w[1] + " " + w[2]);
  }
  return {runs.begin(), runs.end()};
}

KitrefSummary kitref_study(Context& ctx, const KitrefOptions& o) {
  chr::KitStudyOptions so;
  so.cells = o.cells;
  so.all = o.all;
  so.netlists = o.netlist == "both" ? std::vector<std::string>{"plain", "extracted"} : std::vector<std::string>{o.netlist};
  so.constraints = !o.no_constraints;
  so.ko.base.resolution_s = o.resolution_ps * 1e-12;
  if (o.step_ohm >= 0) so.ko.base.step_ohm = o.step_ohm;
  if (o.constraint_step > 0) so.ko.base.constraint_step_fraction = o.constraint_step;
  if (o.max_step_ps > 0) so.ko.base.max_step_s = o.max_step_ps * 1e-12;
  so.ko.max_grid = o.max_grid;
  so.cap_states = o.cap_states;
  so.subset_cells = o.subset_cells;
  so.jobs = ctx.jobs;
  so.cache_dir = ctx.engine->cache().dir();
  so.liberty_dir = o.liberty_dir;
  so.dump = o.dump;
  so.verbose = o.verbose || (!o.all && o.cells.size() <= 8);
  std::vector<chr::KitStudyCorner> corners;
  for (auto& c : o.corners) corners.push_back({ctx.corner(c)});
  KitrefSummary s;
  s.result = chr::kit_study(ctx.kit, *ctx.engine, corners, so);
  s.cells = s.result.cells_ok;
  s.tables = s.result.tables;
  s.worst_median_pct = std::max(s.result.plain_median_pct, s.result.extracted_median_pct);
  s.worst_pct = s.result.worst_pct;
  s.failed_runs = failed_kit_runs(s.result);
  s.corners = static_cast<int>(o.corners.size());
  s.extracted = o.netlist != "plain";
  if (!o.report.empty()) report::write_kit_report(o.report, s.result, so);
  return s;
}

}  // namespace ebcml::study
