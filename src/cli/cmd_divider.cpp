// ebcml divider [--corner C] [--variant p|r]: the divide-by-4 of four SCL D latches timed by OpenSTA
// against ngspice at transistor level (src/study/divider_study.h). Exits non-zero, after the RESULT
// lines and the report, when a bounded figure (path, fmax, power: study/check_fields.h) is outside its
// bound and no GAPS.md row names it.
#include "cli/commands.h"
#include "study/divider_study.h"

namespace ebcml::cli {

void add_divider(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::DividerStudyOptions>();
  auto* cmd = app.add_subcommand("divider", "time a divide-by-4 of SCL latches in OpenSTA against ngspice");
  cmd->add_option("--corner", o->corners, "corner(s) (default: tt, ss, ff)");
  cmd->add_option("--variant", o->variants, "latch load variant(s): p (PMOS) and/or r (rppd) (default: both)")
      ->check(CLI::IsMember({"p", "r"}));
  cmd->add_option("--lib-dir", o->lib_dir, "use DIR/ebcml_<corner>.lib of `ebcml liberty -o DIR` (default: characterise the latch)");
  cmd->add_option("--report", o->report, "report file (default reports/divider.md of the project)");
  cmd->add_flag("--no-report", o->no_report, "do not write the report");
  cmd->add_option("--work", o->work_dir, "folder for libraries, Verilog, SPEF and logs (default $EBCML_WORK/divider)");
  cmd->callback([&g, o] {
    auto ctx = open_context(g);
    study::divider_study(ctx, *o);
  });
}

}  // namespace ebcml::cli
