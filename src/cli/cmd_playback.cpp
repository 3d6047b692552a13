// ebcml playback CELL...: the fitted delay model as a delay element in ngspice, against the
// transistor netlist on points the fit never saw (src/study/playback_cells.h).
#include "cli/commands.h"
#include "cli/validators.h"
#include "study/playback_cells.h"

namespace ebcml::cli {

void add_playback(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::PlaybackOptions>();
  auto* cmd = app.add_subcommand("playback", "play the fitted delay model back in ngspice against the cell");
  cmd->add_option("cells", o->cells, "cell names from cells/cells.yaml")->required();
  cmd->add_option("--corner", o->corner, "corner name");
  cmd->add_option("--arc", o->arc, "input pin or IN->OUT (default: each cell's default arc)");
  cmd->add_option("--vswing", o->swings, "swings to play back at (V; default: the fitted swings)")
      ->check(bounded(defaults::kVoltage_V))
      ->check(positive("a positive swing"));
  cmd->add_option("--cl", o->cls, "loads to play back at (F; default: 3 and 25 fF)")->check(bounded(defaults::kCap_F));
  cmd->callback([&g, o] {
    auto ctx = open_context(g);
    study::playback_report(ctx, *o);
  });
}

}  // namespace ebcml::cli
