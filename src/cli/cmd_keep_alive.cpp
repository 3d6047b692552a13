// ebcml keep-alive [CELL] [--corner C]: the keep-alive bias split of Kakani-Dai-Jaeger on the npn13G2
// CML latch against the plain bias (src/study/keep_alive_study.h).
#include "cli/commands.h"
#include "study/keep_alive_study.h"

namespace ebcml::cli {

void add_keep_alive(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::KeepAliveOptions>();
  auto* cmd = app.add_subcommand("keep-alive", "keep-alive bias split on the CML latch: delay and swing vs the plain bias");
  cmd->add_option("cell", o->cell, "cml_latch_r or cml_latch_p");
  cmd->add_option("--corner", o->corner, "corner name");
  cmd->add_option("--report", o->report, "markdown report (default reports/keep-alive-CELL.md)");
  cmd->callback([&g, o] {
    auto ctx = open_context(g);
    study::keep_alive_study(ctx, *o);
  });
}

}  // namespace ebcml::cli
