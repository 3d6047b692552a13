// ebcml nm: noise margins, book Table 2.3 vs eq. (2.24) and DC sweeps of the cells vs eq. (2.14),
// (2.24), (2.47) (src/study/nm_report.h).
#include "cli/commands.h"
#include "study/nm_report.h"

namespace ebcml::cli {

void add_nm(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::NmOptions>();
  auto* cmd = app.add_subcommand("nm", "noise margins: book Table 2.3 vs eq. (2.24), DC sweeps vs eq. (2.14)/(2.47)");
  cmd->add_option("--table", o->table, "the book's Table 2.3 as CSV (rc_iss_mv,vswing_mv,nm_mv,book_line)");
  cmd->add_option("--corner", o->corners, "corners of the DC sweeps (repeatable; the first is the reference)");
  cmd->add_option("--cell", o->cells, "cells of cells.yaml to sweep (repeatable; default: CML latches, SCL buffers)");
  cmd->add_option("--report", o->report, "write a markdown report (tables) to this file");
  cmd->add_option("--plot", o->plot, "PNG of Table 2.3 vs eq. (2.24) (needs gnuplot; skipped when absent)");
  cmd->callback([&g, o] { study::nm_report(g, *o); });
}

}  // namespace ebcml::cli
