// ebcml libcheck DIR: the content checks (liberty/content_check.h), then the OpenSTA read check, the
// Yosys mapping of a 4-bit counter and the OpenSTA timing + SDF round trip on every .lib in DIR (see
// src/sta/libcheck.h). A tool failure: one line naming the file, nothing else. Content errors: one
// line each, then the summary and the RESULT line, then exit non-zero.
#include <cstdio>

#include <fmt/format.h>

#include "cli/commands.h"
#include "spice/runner.h"
#include "sta/c2q_sidecar.h"
#include "sta/libcheck.h"
#include "util/error.h"

namespace ebcml::cli {

void add_libcheck(CLI::App& app, GlobalOptions&) {
  auto dir = std::make_shared<std::string>();
  auto* cmd = app.add_subcommand("libcheck", "check the content of every .lib in DIR, and read it with OpenSTA "
                                             "(read, time, SDF) and Yosys (map)");
  cmd->add_option("dir", *dir, "folder of Liberty files")->required();
  cmd->callback([dir] {
    auto s = sta::check_dir(*dir, spice::work_root_default());
    // The clock-to-Q model comparison (book eq. 6.14 vs ngspice) of `ebcml liberty`, from the
    // <stem>.c2q sidecars next to the libraries; without any, the RESULT line prints na.
    std::vector<std::string> paths;
    for (auto& l : s.libs) paths.push_back(l.lib_path);
    if (auto w = sta::c2q_model_worst_pct(paths)) s.set_c2q_model_worst_pct(*w);
    for (auto& l : s.libs)
      if (!l.tools_ok()) throw Error(l.errors.front());
    for (auto& l : s.libs)
      for (auto& e : l.content.errors) fmt::print("{}\n", e.line);
    for (auto& l : s.libs)
      fmt::print("{}: cells={} arcs={} mapped_counter_cells={} sta_warnings={} yosys_ok={} content_errors={}\n",
                 l.lib_path, l.cells, l.arcs, l.mapped_cells, l.sta_warnings, l.yosys_ok ? 1 : 0,
                 l.content.errors.size());
    fmt::print("{}\n", s.content_summary());
    fmt::print("{}\n", s.result_line());
    for (auto& l : s.libs)
      if (!l.content.ok()) {
        std::fflush(stdout);
        throw Error(fmt::format("libcheck {}: {} content error(s), first: {}", *dir, s.content_errors(),
                                l.content.errors.front().line));
      }
  });
}

}  // namespace ebcml::cli
