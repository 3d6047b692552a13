// ebcml libcheck DIR: OpenSTA read check, Yosys mapping of a 4-bit counter and the OpenSTA timing +
// SDF round trip on every .lib in DIR (see src/sta/libcheck.h). Any failure: one line naming the file.
#include <fmt/format.h>

#include "cli/commands.h"
#include "spice/runner.h"
#include "sta/c2q_sidecar.h"
#include "sta/libcheck.h"
#include "util/error.h"

namespace ebcml::cli {

void add_libcheck(CLI::App& app, GlobalOptions&) {
  auto dir = std::make_shared<std::string>();
  auto* cmd = app.add_subcommand("libcheck", "check every .lib in DIR with OpenSTA (read, time, SDF) and Yosys (map)");
  cmd->add_option("dir", *dir, "folder of Liberty files")->required();
  cmd->callback([dir] {
    auto s = sta::check_dir(*dir, spice::work_root_default());
    // The clock-to-Q model comparison (book eq. 6.14 vs ngspice) of `ebcml liberty`, from the
    // <stem>.c2q sidecars next to the libraries; without any, the RESULT line prints na.
    std::vector<std::string> paths;
    for (auto& l : s.libs) paths.push_back(l.lib_path);
    if (auto w = sta::c2q_model_worst_pct(paths)) s.set_c2q_model_worst_pct(*w);
    for (auto& l : s.libs)
      if (!l.ok()) throw Error(l.errors.front());
    for (auto& l : s.libs)
      fmt::print("{}: cells={} arcs={} mapped_counter_cells={} sta_warnings={} yosys_ok={}\n", l.lib_path, l.cells,
                 l.arcs, l.mapped_cells, l.sta_warnings, l.yosys_ok ? 1 : 0);
    fmt::print("{}\n", s.result_line());
  });
}

}  // namespace ebcml::cli
