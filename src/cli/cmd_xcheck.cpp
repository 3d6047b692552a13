// ebcml xcheck LIB [--cells ...] [--report FILE]: every Liberty entry type against the independent
// check's own decks (decks/xcheck/, src/study/xcheck.h). Last line: RESULT xcheck cells= entries=
// types= worst_pct= worst_ps= mismatches=; exits non-zero on a mismatch.
#include "cli/commands.h"
#include "study/xcheck.h"

namespace ebcml::cli {

void add_xcheck(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::XcheckOptions>();
  auto* cmd = app.add_subcommand("xcheck", "check every Liberty entry type against independent ngspice testbenches");
  cmd->add_option("lib", o->lib, "Liberty file written by ebcml liberty")->required()->check(CLI::ExistingFile);
  cmd->add_option("--cells", o->cells, "only these cells of the library");
  cmd->add_option("--report", o->report, "write every entry as a markdown table to FILE");
  cmd->callback([&g, o] {
    auto ctx = open_context(g);
    study::xcheck_library(ctx, *o);
  });
}

}  // namespace ebcml::cli
