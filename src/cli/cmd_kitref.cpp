// ebcml kitref CELL...: characterise kit standard cells from the kit's own SPICE netlists with our
// engine on the index grids of the kit's Liberty of the same corner, and compare every table with
// the shipped values (reference only; src/study/kitref_study.h). Last line:
// RESULT kitref_cells=<n> tables=<t> kitref_median_pct=<worst per-table median> kitref_worst_pct=<x>
#include <fmt/format.h>

#include "cli/commands.h"
#include "cli/validators.h"
#include "study/kitref_study.h"

namespace ebcml::cli {

void add_kitref(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::KitrefOptions>();
  auto* cmd = app.add_subcommand("kitref", "characterise kit standard cells and compare with the kit's Liberty");
  cmd->add_option("cells", o->cells, "kit cells, e.g. sg13g2_inv_1 sg13g2_dfrbp_1")->required();
  cmd->add_option("--corner", o->corner, "corner (the kit's library of the same name is the reference)");
  cmd->add_flag("--no-constraints", o->no_constraints, "skip setup/hold");
  cmd->add_option("--resolution-ps", o->resolution_ps, "bisection resolution of setup/hold (ps)")
      ->check(positive("a positive time"));
  cmd->add_option("--step-ohm", o->step_ohm, "time-step rule: output time scale = this x load (default 2k)")
      ->check(positive("a positive resistance"));
  cmd->add_option("--max-step-ps", o->max_step_ps, "largest time step (default 20 ps)")->check(positive("a positive time"));
  cmd->add_option("--constraint-step", o->constraint_step,
                  "setup/hold time step as a fraction of the faster transition (default 0.25)")
      ->check(positive("a positive fraction"));
  cmd->add_flag("--profile", o->profile, "print the wall time of every sweep session");
  cmd->add_option("--dump", o->dump, "write every measured table value to this text file");
  cmd->callback([&g, o] {
    auto ctx = open_context(g);
    fmt::print("{}\n", study::kitref_study(ctx, *o).result_line());
  });
}

}  // namespace ebcml::cli
