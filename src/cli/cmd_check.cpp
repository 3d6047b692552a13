// ebcml check: the CI sample afresh from an empty cache (src/study/check.h).
#include "cli/commands.h"
#include "study/check.h"

namespace ebcml::cli {

void add_check(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::CheckOptions>();
  auto* cmd = app.add_subcommand("check", "the CI sample from an empty cache: libraries, tool reads, divider, "
                                          "playback, kit reference, planted faults");
  cmd->add_option("-o,--out", o->out_dir, "folder for the libraries and logs (default $EBCML_WORK/check)");
  cmd->add_flag("--reuse-cache", o->reuse_cache, "use the cache (--cache) instead of a fresh empty one");
  cmd->callback([&g, o] { study::run_check(g, *o); });
}

}  // namespace ebcml::cli
