// ebcml size CELL: book §7.3 sizing of one cell at a corner, verified by ngspice (src/study/size_cell.h).
#include "cli/commands.h"
#include "cli/validators.h"
#include "study/size_cell.h"

namespace ebcml::cli {

void add_size(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::SizeOptions>();
  auto* cmd = app.add_subcommand("size", "size a cell (book §7.3) and verify it with ngspice");
  cmd->add_option("cell", o->cell, "cell name from cells/cells.yaml")->required();
  cmd->add_option("--corner", o->corner, "corner name");
  cmd->add_option("--iss", o->iss_a, "bias current in A (default: the family's)")
      ->check(bounded(defaults::kCurrent_A))
      ->check(positive("a positive current"));
  cmd->add_option("--vswing", o->vswing_v, "differential logic swing in V (default: the family's)")
      ->check(bounded(defaults::kVoltage_V))
      ->check(positive("a positive swing"));
  cmd->add_option("--av", o->av, "small-signal gain (default: the family's)")
      ->check(bounded(defaults::kRatio))
      ->check(positive("a positive gain"));
  cmd->add_flag("--update-netlist", o->update, "write the sizes as the netlist's parameter defaults");
  cmd->add_flag("--as-is", o->as_is, "keep the netlist's sizes, solve only the tail bias for Iss at this corner");
  cmd->callback([&g, o] {
    auto ctx = open_context(g);
    study::size_cell(ctx, *o);
  });
}

}  // namespace ebcml::cli
