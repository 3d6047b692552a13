// ebcml run DECK.sp: render a deck template for a corner, run ngspice, print its measurements
// (src/study/run_deck.h).
#include "cli/commands.h"
#include "study/run_deck.h"

namespace ebcml::cli {

void add_run(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::RunDeckOptions>();
  auto* cmd = app.add_subcommand("run", "render DECK.sp for a corner, run ngspice, print its measurements");
  cmd->add_option("deck", o->deck, "deck template ({{name}} placeholders)")->required();
  cmd->add_option("--corner", o->corner, "corner name from corners.yaml");
  cmd->add_option("--set", o->sets, "placeholder value, name=value (repeatable)");
  cmd->add_flag("--no-cache", o->no_cache, "run even when the deck is cached");
  cmd->callback([&g, o] {
    auto ctx = open_context(g);
    study::run_deck(ctx, *o);
  });
}

}  // namespace ebcml::cli
