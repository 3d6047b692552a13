#include "study/libcheck.h"

#include <cstdio>

#include <fmt/format.h>

#include "spice/runner.h"
#include "sta/c2q_sidecar.h"
#include "sta/libcheck.h"
#include "util/error.h"

namespace ebcml::study {

void check_libraries(const std::string& dir) {
  auto s = sta::check_dir(dir, spice::work_root_default());
  // The clock-to-Q model comparison (book eq. 6.14 vs ngspice) of `ebcml liberty`, from the
  // <stem>.c2q sidecars next to the libraries; without any, the RESULT line prints na.
  std::vector<std::string> paths;
  for (auto& l : s.libs) paths.push_back(l.lib_path);
  if (auto w = sta::c2q_model_worst_pct(paths)) s.set_c2q_model_worst_pct(*w);
  for (auto& l : s.libs)
    if (!l.tools_ok()) throw Error::passed(l.errors.front());
  for (auto& l : s.libs)
    for (auto& e : l.content.errors) fmt::print("{}\n", e.line);
  for (auto& l : s.libs) {
    std::string latches;
    for (auto& t : l.mapped_latches) latches += (latches.empty() ? "" : ",") + t;
    fmt::print("{}: cells={} arcs={} mapped_counter_cells={} latch2_latches={} sta_warnings={} yosys_ok={} "
               "content_errors={}\n",
               l.lib_path, l.cells, l.arcs, l.mapped_cells, latches.empty() ? "none" : latches, l.sta_warnings,
               l.yosys_ok ? 1 : 0, l.content.errors.size());
  }
  fmt::print("{}\n", s.content_summary());
  fmt::print("{}\n", s.result_line());
  for (auto& l : s.libs)
    if (!l.content.ok()) {
      std::fflush(stdout);
      throw Error(3608, fmt::format("libcheck {}: {} content error(s), first: {}", dir, s.content_errors(),
                              l.content.errors.front().line));
    }
}

}  // namespace ebcml::study
