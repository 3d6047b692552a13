// ebcml fit CELL...: use case 1 — fit the book's delay model (eq. 7.2) per cell from ngspice
// sweeps, test it on unseen points, derive tau_min / Iss_opt_PDP / Iss for a target and check them
// (src/study/fit_cells.h).
#include "cli/commands.h"
#include "study/fit_cells.h"

namespace ebcml::cli {

void add_fit(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::FitOptions>();
  auto* cmd = app.add_subcommand("fit", "fit the book's delay model (eq. 7.2) per cell and check it against ngspice");
  cmd->add_option("cells", o->cells, "cell names from cells/cells.yaml")->required();
  cmd->add_option("--corner", o->corner, "corner name");
  cmd->add_option("--arc", o->arc, "input pin or IN->OUT (default: each cell's default arc, e.g. A->Z, CK->Q)");
  cmd->add_option("--report-dir", o->report_dir, "where CELL.md goes (default reports/fit of the project)");
  cmd->add_option("--csv-dir", o->csv_dir, "also write every measured point with each form's error as CELL.csv");
  cmd->callback([&g, o] {
    auto ctx = open_context(g);
    study::fit_cells(ctx, *o);
  });
}

}  // namespace ebcml::cli
