// ebcml design RTL.v [--top T] [--corner C ...] [--lib-dir DIR]: Yosys maps the RTL onto our Liberty,
// OpenSTA times it from the library alone, ngspice runs the same netlist at transistor level and the
// two are compared (src/design/). Writes reports/design-<top>.md. Last line per corner:
// RESULT design=<top> corner=<c> function=pass path_err_pct=<x> fmax_err_pct=<y> power_err_pct=<z> cells=<n>
#include <chrono>
#include <cstdio>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "cli/commands.h"
#include "design/design_flow.h"
#include "design/design_report.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::cli {

void add_design(CLI::App& app, GlobalOptions& g) {
  struct Opts {
    design::FlowOptions flow;
    std::vector<std::string> corners{"tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"};
    std::string report;
    bool no_report = false, no_fmax = false, no_handoff = false;
    double max_step_ps = 0;  // 0: DesignOptions' default
  };
  auto o = std::make_shared<Opts>();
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
  cmd->add_option("--cycles", o->flow.cycles, "clock cycles checked against the RTL (default 24)")
      ->check(CLI::Range(16, 1000));
  cmd->add_option("--max-step-ps", o->max_step_ps, "largest ngspice time step (default 5 ps, design_run.h)")->check(CLI::Range(0.1, 20.0));
  cmd->add_flag("--no-fmax", o->no_fmax, "skip the ngspice fmax bisection");
  cmd->add_flag("--no-handoff", o->no_handoff, "skip the divider's hand-off reading in the report");
  cmd->add_option("--report", o->report, "report file (default reports/design-<top>.md of the project)");
  cmd->add_flag("--no-report", o->no_report, "do not write the report");
  cmd->add_option("--work", o->flow.work_dir, "folder for libraries, netlists, SPEF and logs (default $EBCML_WORK/design)");
  cmd->callback([&g, o] {
    auto t0 = std::chrono::steady_clock::now();
    auto ctx = open_context(g);
    auto cat = cells::load_catalog(cells::default_catalog_path());
    auto& f = o->flow;
    if (f.work_dir.empty()) f.work_dir = spice::work_root_default() + "/design";
    for (auto& c : o->corners) {
      f.corners.push_back(ctx.corner(c));
      f.corner_vars[c] = corner_vars(ctx.corner(c));
    }
    f.design.fmax = !o->no_fmax;
    if (o->max_step_ps > 0) f.design.max_step_s = o->max_step_ps * 1e-12;
    f.jobs = ctx.jobs;
    auto res = design::run_design_flow(*ctx.engine, cat, f);
    for (auto& r : res.runs)
      if (!r.error.empty()) std::fprintf(stderr, "ebcml: design %s %s: %s\n", r.top.c_str(), r.corner.c_str(), r.error.c_str());
    design::HandoffCrossCheck handoff;
    if (!o->no_handoff) handoff = design::handoff_cross_check(*ctx.engine, cat, f);
    fmt::print("{}", design::design_summary(res));
    if (!o->no_report) {
      std::string path = o->report.empty()
                             ? fmt::format("{}/reports/design-{}.md", deck::project_dir(), res.input.netlist.top)
                             : o->report;
      std::string cmdline = "ebcml -j " + std::to_string(ctx.jobs) + " design " + f.rtl;
      for (auto& c : o->corners) cmdline += " --corner " + c;
      if (!f.lib_dir.empty()) cmdline += " --lib-dir " + f.lib_dir;
      if (!f.netlist.empty()) cmdline += " --netlist " + f.netlist;
      write_file_atomic(path, design::design_report(res, handoff, f, cmdline));
      fmt::print("report {}\n", path);
    }
    fmt::print("wall {:.0f} s with {} jobs\n",
               std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(), ctx.jobs);
    int failed = 0, wrong = 0;
    for (auto& r : res.runs) {
      if (r.error.empty())
        fmt::print("{}\n", r.result_line());
      else
        ++failed;
      if (r.error.empty() && !r.function.pass) ++wrong;
    }
    std::fflush(stdout);
    if (failed) throw Error(fmt::format("design: {} of {} corner runs failed (see above)", failed, res.runs.size()));
    if (wrong)
      throw Error(fmt::format("design: the transistor-level function differs from the RTL at {} of {} corners (see above)",
                              wrong, res.runs.size()));
  });
}

}  // namespace ebcml::cli
