// ebcml npn: the npn13G2 device behind the CML latch models: VBIC parameters per corner, f_T(I_C)
// and the peak-f_T current, the card's capacitances against VBIC (src/study/npn_report.h).
#include "cli/commands.h"
#include "study/npn_report.h"

namespace ebcml::cli {

void add_npn(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::NpnOptions>();
  auto* cmd = app.add_subcommand("npn", "npn13G2: VBIC parameters from the kit, f_T(Ic) and peak-f_T current in ngspice");
  cmd->add_option("--corner", o->corners, "corners (repeatable; the first is the reference of the RESULT line)");
  cmd->add_option("--report", o->report, "markdown report (default reports/npn13g2.md)");
  cmd->callback([&g, o] {
    auto ctx = open_context(g);
    study::npn_report(ctx, *o);
  });
}

}  // namespace ebcml::cli
