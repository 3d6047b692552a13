// ebcml liberty --corner C [--corner C2 ...] -o DIR: one Liberty library per corner of our cell set
// (DIR/ebcml_<corner>.lib), its clock-to-Q model sidecar (DIR/ebcml_<corner>.c2q, read by
// `ebcml libcheck`) and reports/liberty.md. Last line per corner:
// RESULT corner=<c> cells=<n> arcs=<m> left_out=<k> c2q_model_worst_pct=<x|na> dq_model_worst_pct=<y|na> wall_s=<s>
#include <chrono>
#include <cstdio>
#include <filesystem>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "char/liberty_report.h"
#include "char/liberty_run.h"
#include "cli/commands.h"
#include "liberty/writer.h"
#include "sta/c2q_sidecar.h"
#include "util/error.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace ebcml::cli {

void add_liberty(CLI::App& app, GlobalOptions& g) {
  struct Opts {
    std::vector<std::string> corners{"tt_1p20V_25C"};
    std::string out_dir;
    std::vector<std::string> cells;
    std::string catalog;
    std::string report;
    bool no_report = false;
    bool keep_going = false;
    bool no_constraints = false;
    bool no_c2q_model = false;
    bool no_step_check = false;
    chr::LibraryGrids grids;
  };
  auto o = std::make_shared<Opts>();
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
  cmd->add_option("--transitions-ps", o->grids.transitions_ps, "delay index_1: input transitions (20-80 %), ps");
  cmd->add_option("--loads-ff", o->grids.loads_ff, "delay index_2: load per output side, fF");
  cmd->add_option("--constraint-ps", o->grids.constraint_ps, "constraint grid (clock and data transitions), ps");
  cmd->add_option("--constraint-load-ff", o->grids.constraint_load_ff, "load per output side during setup/hold, fF");
  cmd->add_option("--resolution-ps", o->grids.resolution_ps, "bisection resolution of setup/hold, ps");
  cmd->callback([&g, o] {
    auto t0 = std::chrono::steady_clock::now();
    auto ctx = open_context(g);
    // A cell whose entry or netlist is wrong fails the run only when it is asked for (run_corner), and
    // with --keep-going not even then: it is left out and named.
    auto cat = cells::load_catalog(o->catalog.empty() ? cells::default_catalog_path() : o->catalog, true);
    fs::create_directories(o->out_dir);
    std::vector<chr::CornerRun> runs;
    std::vector<std::string> libs;
    std::vector<std::string> results;
    for (auto& name : o->corners) {
      const auto& corner = ctx.corner(name);
      auto lo = chr::library_run_options(corner_vars(corner), o->grids, ctx.jobs);
      lo.cells = o->cells;
      lo.keep_going = o->keep_going;
      lo.c2q_model = !o->no_c2q_model;
      lo.design_corner = ctx.corner(kit::kNominalCorner);
      lo.step_check = !o->no_step_check;
      lo.char_opt.constraints = !o->no_constraints;
      auto r = chr::run_corner(*ctx.engine, corner, cat, lo);
      auto lib = chr::corner_library(r);
      std::string path = fmt::format("{}/ebcml_{}.lib", o->out_dir, corner.name);
      liberty::write_library_file(lib, path);
      write_file_atomic(sta::c2q_sidecar_path(path), chr::c2q_sidecar_text(r));
      int arcs = 0, left = 0;
      for (auto& c : lib.cells)
        for (auto& p : c.pins) arcs += static_cast<int>(p.timing.size());
      for (auto& c : r.cells) left += !c.error.empty();
      for (auto& c : r.cells)
        if (!c.error.empty()) std::fprintf(stderr, "ebcml: %s left out: %s\n", c.cell->name.c_str(), c.error.c_str());
      fmt::print("{}: {} cells, {} timing groups, {:.0f} s, {} ngspice runs\n", path, lib.cells.size(), arcs, r.wall_s,
                 r.ngspice_runs);
      std::fflush(stdout);
      auto pct = [](const std::optional<double>& x) { return x ? fmt::format("{:.3g}", *x) : std::string("na"); };
      results.push_back(fmt::format("RESULT corner={} cells={} arcs={} left_out={} c2q_model_worst_pct={} "
                                    "dq_model_worst_pct={} wall_s={:.0f}",
                                    corner.name, lib.cells.size(), arcs, left, pct(r.c2q_worst_pct),
                                    pct(r.dq_worst_pct), r.wall_s));
      runs.push_back(std::move(r));
      libs.push_back(path);
    }
    if (!o->no_report) {
      std::string path = o->report.empty() ? deck::project_dir() + "/reports/liberty.md" : o->report;
      std::string cmdline = "ebcml liberty -o " + o->out_dir;
      for (auto& c : o->corners) cmdline += " --corner " + c;
      write_file_atomic(path, chr::liberty_report(runs, libs, cmdline));
      fmt::print("report {}\n", path);
    }
    fmt::print("wall {:.0f} s with {} jobs\n",
               std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(), ctx.jobs);
    for (auto& l : results) fmt::print("{}\n", l);
  });
}

}  // namespace ebcml::cli
