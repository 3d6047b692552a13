// ebcml design RTL.v [--top T] [--corner C ...] [--lib-dir DIR]: Yosys maps the RTL onto our Liberty,
// OpenSTA times it from the library alone, ngspice runs the same netlist at transistor level and the
// two are compared (src/design/). Writes reports/design-<top>.md. Last line per corner:
// RESULT design=<top> corner=<c> function=pass path_err_pct=<x> fmax_err_pct=<y> power_err_pct=<z> cells=<n>
// Exits non-zero, after the RESULT lines and the report, when a bounded figure (function fails, path,
// fmax, power, limit violations: study/check_fields.h) is outside its bound and no GAPS.md row names it.
#include "cli/commands.h"
#include "cli/validators.h"
#include "defaults.h"
#include "study/design_study.h"

namespace ebcml::cli {

void add_design(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::DesignStudyOptions>();
  auto* cmd = app.add_subcommand("design", "synthesise RTL onto the library, time it in OpenSTA, run it in ngspice");
  cmd->add_option("rtl", o->flow.rtl, "RTL Verilog file")->required()->check(CLI::ExistingFile);
  cmd->add_option("--top", o->flow.top, "top module (default: the file's first module)");
  cmd->add_option("--corner", o->corners, "corner(s) (default: tt, ss, ff)");
  cmd->add_option("--lib-dir", o->flow.lib_dir,
                  "use DIR/ebcml_<corner>.lib of `ebcml liberty -o DIR` (default: characterise the design cells)");
  cmd->add_option("--netlist", o->flow.netlist,
                  "take this structural netlist of library cells as it is instead of synthesising (no level pass)")
      ->check(CLI::ExistingFile);
  cmd->add_option("--clock", o->flow.design.clock, "clock port (default clk)");
  cmd->add_option("--cycles", o->flow.cycles,
                  "clock cycles checked against the RTL (default 24; a design without data inputs runs its outputs' "
                  "whole sequence up to where it repeats when that is longer)")
      ->check(design_cycles());
  cmd->add_option("--max-step-ps", o->max_step_ps, "largest ngspice time step (default 5 ps, design_run.h)")
      ->check(bounded(defaults::kTime_ps))  // CLI::Range lets nan through
      ->check(CLI::Range(0.1, 20.0));
  cmd->add_flag("--no-fmax", o->no_fmax, "skip the ngspice fmax bisection");
  cmd->add_flag("--no-handoff", o->no_handoff, "skip the divider's hand-off reading in the report");
  cmd->add_option("--report", o->report, "report file (default reports/design-<top>.md of the project)");
  cmd->add_flag("--no-report", o->no_report, "do not write the report");
  cmd->add_option("--work", o->flow.work_dir, "folder for libraries, netlists, SPEF and logs (default $EBCML_WORK/design)");
  cmd->callback([&g, o] {
    auto ctx = open_context(g);
    study::design_study(ctx, *o);
  });
}

}  // namespace ebcml::cli
