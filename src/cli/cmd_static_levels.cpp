// ebcml static-levels --report FILE: the static-level report of the cell set
// (src/study/static_levels_report.h).
#include "cli/commands.h"
#include "study/static_levels_report.h"

namespace ebcml::cli {

void add_static_levels(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::StaticLevelsOptions>();
  auto* cmd = app.add_subcommand("static-levels", "the static-level report of the cell set (reports/static-levels.md)");
  cmd->add_option("--report", o->report, "markdown file to write");
  cmd->add_option("--table", o->table, "the book's Table 2.3 as CSV");
  cmd->callback([&g, o] { study::static_levels_report(g, *o); });
}

}  // namespace ebcml::cli
