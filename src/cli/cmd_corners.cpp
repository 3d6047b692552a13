// ebcml corners: the corner table as the decks see it (src/study/corners.h).
#include "cli/commands.h"
#include "study/corners.h"

namespace ebcml::cli {

void add_corners(CLI::App& app, GlobalOptions& g) {
  auto* cmd = app.add_subcommand("corners", "list corners (kit sections, temperature, supplies)");
  cmd->callback([&g] {
    auto ctx = open_context(g);
    study::print_corners(ctx);
  });
}

}  // namespace ebcml::cli
