// ebcml divider [--corner C] [--variant p|r]: the divide-by-4 of four SCL D latches timed by OpenSTA
// (our Liberty, the project's SPEF) against ngspice at transistor level: worst path and maximum
// toggle frequency (src/divider/). Writes reports/divider.md. Last line per corner and variant:
// RESULT corner=<c> variant=<v> path_err_pct=<x> fmax_err_pct=<y> fmax_spice_ghz=<f>
#include <chrono>
#include <cstdio>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "cli/commands.h"
#include "divider/divider_report.h"
#include "divider/divider_run.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::cli {

void add_divider(CLI::App& app, GlobalOptions& g) {
  struct Opts {
    std::vector<std::string> corners{"tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"};
    std::vector<std::string> variants{"p", "r"};
    std::string lib_dir, report, work_dir;
    bool no_report = false;
  };
  auto o = std::make_shared<Opts>();
  auto* cmd = app.add_subcommand("divider", "time a divide-by-4 of SCL latches in OpenSTA against ngspice");
  cmd->add_option("--corner", o->corners, "corner(s) (default: tt, ss, ff)");
  cmd->add_option("--variant", o->variants, "latch load variant(s): p (PMOS) and/or r (rppd) (default: both)")
      ->check(CLI::IsMember({"p", "r"}));
  cmd->add_option("--lib-dir", o->lib_dir, "use DIR/ebcml_<corner>.lib of `ebcml liberty -o DIR` (default: characterise the latch)");
  cmd->add_option("--report", o->report, "report file (default reports/divider.md of the project)");
  cmd->add_flag("--no-report", o->no_report, "do not write the report");
  cmd->add_option("--work", o->work_dir, "folder for libraries, Verilog, SPEF and logs (default $EBCML_WORK/divider)");
  cmd->callback([&g, o] {
    auto t0 = std::chrono::steady_clock::now();
    auto ctx = open_context(g);
    auto cat = cells::load_catalog(cells::default_catalog_path());
    divider::DividerOptions dopt;
    dopt.lib_dir = o->lib_dir;
    dopt.work_dir = o->work_dir.empty() ? spice::work_root_default() + "/divider" : o->work_dir;
    dopt.jobs = ctx.jobs;
    std::vector<divider::DividerRun> runs;
    for (auto& c : o->corners)
      for (auto& v : o->variants) {
        dopt.corner_vars = corner_vars(ctx.corner(c));
        divider::DividerRun r;
        try {
          r = divider::run_divider(*ctx.engine, ctx.corner(c), cat, v, dopt);
          fmt::print("{}", divider::run_summary(r));
        } catch (const Error& e) {
          r.corner = c;
          r.variant = v;
          r.cell = "scl_dlatch_" + v;
          r.error = e.what();
          std::fprintf(stderr, "ebcml: divider %s %s: %s\n", c.c_str(), r.cell.c_str(), e.what());
        }
        std::fflush(stdout);
        runs.push_back(std::move(r));
      }
    if (!o->no_report) {
      std::string path = o->report.empty() ? deck::project_dir() + "/reports/divider.md" : o->report;
      std::string cmdline = "ebcml -j " + std::to_string(ctx.jobs) + " divider";
      for (auto& c : o->corners) cmdline += " --corner " + c;
      for (auto& v : o->variants) cmdline += " --variant " + v;
      if (!o->lib_dir.empty()) cmdline += " --lib-dir " + o->lib_dir;
      write_file_atomic(path, divider::divider_report(runs, cmdline));
      fmt::print("report {}\n", path);
    }
    fmt::print("wall {:.0f} s with {} jobs\n",
               std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(), ctx.jobs);
    int failed = 0;
    for (auto& r : runs) {
      if (r.error.empty())
        fmt::print("{}\n", r.result_line());
      else
        ++failed;
    }
    if (failed) throw Error(fmt::format("divider: {} of {} corner/variant runs failed (see above)", failed, runs.size()));
  });
}

}  // namespace ebcml::cli
