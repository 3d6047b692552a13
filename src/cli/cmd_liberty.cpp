// ebcml liberty --corner C [--corner C2 ...] -o DIR: one Liberty library per corner of our cell set
// (src/study/liberty_libraries.h).
#include "char/grid_check.h"
#include "cli/commands.h"
#include "study/liberty_libraries.h"

namespace ebcml::cli {

void add_liberty(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::LibertyOptions>();
  auto* cmd = app.add_subcommand("liberty", "characterise the cell set and write one Liberty library per corner");
  cmd->add_option("--corner", o->corners, "corner(s) from corners.yaml (repeatable)");
  cmd->add_option("-o,--out", o->out_dir, "output folder for ebcml_<corner>.lib")->required();
  cmd->add_option("--cells", o->cells, "only these cells (default: every cell of cells/cells.yaml)");
  cmd->add_option("--catalog", o->catalog, "cell catalog (default cells/cells.yaml of the project)");
  cmd->add_option("--report", o->report, "report file (default reports/liberty.md of the project)");
  cmd->add_flag("--no-report", o->no_report, "do not write the report");
  cmd->add_flag("--keep-going", o->keep_going, "leave a failing cell out (named in the header) instead of failing");
  cmd->add_flag("--no-constraints", o->no_constraints, "skip setup/hold");
  cmd->add_flag("--no-c2q-model", o->no_c2q_model, "skip the scl_mux2 fit and the eq. 6.14 comparison");
  cmd->add_flag("--no-step-check", o->no_step_check, "skip the half-time-step re-run of one latch's constraints");
  auto* tr = cmd->add_option("--transitions-ps", o->grids.transitions_ps,
                             "delay index_1: input transitions (20-80 %), ps (every family; default per family)");
  auto* ld = cmd->add_option("--loads-ff", o->grids.loads_ff, "delay index_2: load per output side, fF (every family)");
  auto* cs = cmd->add_option("--constraint-ps", o->grids.constraint_ps,
                             "constraint grid (clock and data transitions), ps (every family)");
  cmd->add_option("--constraint-load-ff", o->grids.constraint_load_ff, "load per output side during setup/hold, fF");
  cmd->add_option("--resolution-ps", o->grids.resolution_ps, "bisection resolution of setup/hold, ps");
  cmd->callback([&g, o, tr, ld, cs] {
    // The grids are checked before anything runs (char/grid_check.h), named as the options.
    // A grid given on the command line applies to every family (the families' own grids are dropped).
    if (tr->count() || ld->count() || cs->count()) o->grids.family.clear();
    using defaults::kCap_fF, defaults::kTime_ps;
    chr::check_index(o->grids.transitions_ps, "--transitions-ps", false, kTime_ps);
    chr::check_index(o->grids.loads_ff, "--loads-ff", true, kCap_fF);
    chr::check_index(o->grids.constraint_ps, "--constraint-ps", false, kTime_ps);
    chr::check_value(o->grids.constraint_load_ff, "--constraint-load-ff", true, kCap_fF);
    chr::check_value(o->grids.resolution_ps, "--resolution-ps", false, kTime_ps);
    auto ctx = open_context(g);
    study::liberty_libraries(ctx, *o);
  });
}

}  // namespace ebcml::cli
