// ebcml faults [--corner C]: plant each fault, characterise again only what it touches, and show it
// caught by a value outside tolerance on its named arc (src/faults/fault_run.h, src/study/fault_check.h).
// Last line: RESULT faults_caught=<k>/<n> baseline=<pass|FAIL> rep_delay_pct=<x> rep_constraint_ps=<y>
#include "cli/commands.h"
#include "defaults.h"
#include "study/fault_check.h"

namespace ebcml::cli {

void add_faults(CLI::App& app, GlobalOptions& g) {
  auto corner = std::make_shared<std::string>(defaults::kCorner);
  auto* cmd = app.add_subcommand("faults", "plant faults and show each caught by a value on its arc");
  cmd->add_option("--corner", *corner, "corner name");
  cmd->callback([&g, corner] {
    auto ctx = open_context(g);
    study::fault_study(ctx, *corner);
  });
}

}  // namespace ebcml::cli
