// ebcml kitref [CELL...|--all]: characterise kit standard cells from the kit's own SPICE netlists
// (and/or the netlists Magic extracts from the kit's GDS) with our engine on the index grids of the
// kit's Liberty of the same corner, and compare every table with the shipped values (reference
// only). Last line:
// RESULT kitref_cells=<n> timing_types=<k> tables=<t> corners=<c> plain_median_pct=<x>
//        extracted_median_pct=<y> worst_pct=<w> transients_per_constraint_point=<p>
#include <fmt/format.h>

#include "cli/commands.h"
#include "cli/validators.h"
#include "study/kitref_study.h"
#include "util/error.h"

namespace ebcml::cli {

void add_kitref(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::KitrefOptions>();
  auto* cmd = app.add_subcommand("kitref", "characterise kit standard cells and compare with the kit's Liberty");
  cmd->add_option("cells", o->cells, "kit cells, e.g. sg13g2_inv_1 sg13g2_dfrbp_1");
  cmd->add_flag("--all", o->all, "every cell of the kit library (cells without timing listed apart)");
  cmd->add_option("--corner", o->corners, "corner(s); the kit's library of the same name is the reference")
      ->expected(1, -1);
  cmd->add_option("--netlist", o->netlist, "plain (the kit's SPICE), extracted (Magic, kit GDS) or both")
      ->check(CLI::IsMember({"plain", "extracted", "both"}));
  cmd->add_flag("--no-constraints", o->no_constraints, "skip the constraint tables");
  cmd->add_option("--resolution-ps", o->resolution_ps, "root-search resolution of constraints (ps)")
      ->check(bounded(defaults::kTime_ps))
      ->check(positive("a positive time"));
  cmd->add_option("--step-ohm", o->step_ohm, "time-step rule: output time scale = this x load (default 2k)")
      ->check(bounded(defaults::kResistance_ohm))
      ->check(positive("a positive resistance"));
  cmd->add_option("--max-step-ps", o->max_step_ps, "largest time step (default 20 ps)")
      ->check(bounded(defaults::kTime_ps))
      ->check(positive("a positive time"));
  cmd->add_option("--constraint-step", o->constraint_step,
                  "constraint time step as a fraction of the faster transition (default 0.5)")
      ->check(bounded(defaults::kRatio))
      ->check(positive("a positive fraction"));
  cmd->add_option("--report", o->report, "write the markdown report here (e.g. reports/kitref.md)");
  cmd->add_option("-o,--liberty-dir", o->liberty_dir, "write our Liberty of the kit cells into this folder");
  cmd->add_flag("--verbose", o->verbose, "every table of every cell");
  cmd->add_option("--corner-subset", o->subset_cells,
                  "at the corners after the first, only these cells (the first corner keeps --all/CELL...)");
  cmd->add_flag("--cap-states", o->cap_states, "clock/reset/set/gate pins: capacitance in every reachable state");
  cmd->add_option("--max-grid", o->max_grid, "only the first N entries of every index (short tests)")
      ->check(positive("a positive whole number"));
  cmd->add_option("--dump", o->dump, "write every measured table value to this text file");
  cmd->callback([&g, o] {
    if (o->cells.empty() && !o->all) throw Error(201, "kitref: name kit cells or give --all");
    auto ctx = open_context(g);
    fmt::print("{}\n", study::kitref_study(ctx, *o).result_line());
  });
}

}  // namespace ebcml::cli
