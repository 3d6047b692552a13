// ebcml corners: the corner table as the decks see it.
#include <fmt/format.h>

#include "cli/commands.h"

namespace ebcml::cli {

void add_corners(CLI::App& app, GlobalOptions& g) {
  auto* cmd = app.add_subcommand("corners", "list corners (kit sections, temperature, supplies)");
  cmd->callback([&g] {
    auto ctx = open_context(g);
    fmt::print("{:<16} {:<7} {:<8} {:<8} {:>7} {:>6} {:>6}\n", "corner", "mos", "hbt", "res", "temp_C", "VDD", "VCC");
    for (auto& c : ctx.corners)
      fmt::print("{:<16} {:<7} {:<8} {:<8} {:>7g} {:>6.2f} {:>6.2f}\n", c.name, c.mos, c.hbt, c.res, c.temp_c, c.vdd_v,
                 c.vcc_v);
  });
}

}  // namespace ebcml::cli
