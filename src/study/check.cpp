// ebcml check: the CI sample, afresh from an empty cache (issue 7). A fixed small set of our cells
// at two corners is characterised and written as Liberty; OpenSTA reads every library, Yosys maps a
// counter onto each and OpenSTA times it with SDF written and read back (sta/libcheck.h); the
// divide-by-4 is timed in OpenSTA with the project's SPEF against ngspice (divider/); the fitted
// delay model is played back in ngspice; kit standard cells are compared with the kit's Liberty;
// the planted faults must all be caught. Any failure is an error after the summary. Last line:
// RESULT faults_caught=<k>/<n> kitref_median_pct=<x> kitref_failed_cells=<c> playback_worst_pct=<y> sta_warnings=<w>
//        content_errors=<e> xcheck_mismatches=<x> divider_path_err_pct=<p> divider_fmax_err_pct=<f> divider_power_err_pct=<w>
//        design_path_err_pct=<dp> design_fmax_err_pct=<df> design_power_err_pct=<dw>
//        design_limit_violations=<v> elapsed_s=<t>
// The errors in % are signed, the worst by magnitude; every bounded field is built in check_fields.h.
#include "study/check.h"

#include <chrono>
#include <cstdio>
#include <filesystem>
#include <set>

#include <unistd.h>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "char/corner_library.h"
#include "char/liberty_run.h"
#include "defaults.h"
#include "deck/render.h"
#include "design/design_flow.h"
#include "divider/divider_run.h"
#include "liberty/writer.h"
#include "report/gaps.h"
#include "spice/runner.h"
#include "sta/c2q_sidecar.h"
#include "sta/libcheck.h"
#include "study/check_fields.h"
#include "study/fault_check.h"
#include "study/kitref_study.h"
#include "study/playback_cells.h"
#include "study/xcheck.h"
#include "util/error.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace ebcml::study {

namespace {

// The CI sample: every cell kind Yosys needs to map the counter (AND2, inverter, flip-flop) and the
// cells the planted faults touch, rppd loads, the PMOS-load latch (faults/fault_run.h), and the level
// shifter a synthesized design needs (design/levels.h).
const std::vector<std::string> kSampleCells = {"scl_buf_r",    "scl_inv_r",    "scl_and2_r", "scl_xor2_r", "scl_mux2_r",
                                               "scl_dlatch_r", "scl_dlatch_p", "scl_dff_r",  "scl_ls_r"};
// Designs of tests/cases/designs synthesized, timed and run at tt (issue 12): the smallest, and the
// counter, whose carry chain runs through level shifters (15 cells, ~1.5 min on 2 cores).
const std::vector<std::string> kDesignRtls = {"tests/cases/designs/div4.v", "tests/cases/designs/counter4_en.v"};
constexpr double kDesignFmaxResolution = 0.02;
const std::vector<std::string> kSampleCorners = {defaults::kCorner, "ss_1p08V_125C"};
const std::vector<std::string> kKitCells = {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xor2_1", "sg13g2_mux2_1",
                                            "sg13g2_dfrbp_1"};
const std::vector<std::string> kPlaybackCells = {"scl_buf_r", "scl_mux2_r"};

double seconds_since(std::chrono::steady_clock::time_point t0) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
}

}  // namespace

void run_check(const GlobalOptions& g, const CheckOptions& o) {
  const auto t0 = std::chrono::steady_clock::now();
  GlobalOptions go = g;
  std::string fresh;
  if (!o.reuse_cache) {
    fresh = (fs::temp_directory_path() / fmt::format("ebcml-check-cache-{}", ::getpid())).string();
    fs::remove_all(fresh);
    go.cache_dir = fresh;
  }
  // Read first: a malformed list stops the check before any simulation.
  const auto gaps = report::load_gaps(report::default_gaps_path());
  auto ctx = open_context(go);
  auto cat = cells::load_catalog(cells::default_catalog_path());
  const std::string out = o.out_dir.empty() ? spice::work_root_default() + "/check" : o.out_dir;
  const std::string lib_dir = out + "/libs";
  fs::remove_all(lib_dir);
  fs::create_directories(lib_dir);
  std::vector<std::string> failures;
  auto step = [&](const std::string& name, double ts) {
    fmt::print("== {} done at {:.0f} s\n", name, ts);
    std::fflush(stdout);
  };

  // 1. Libraries of the sample.
  std::vector<std::string> lib_paths;
  for (auto& name : kSampleCorners) {
    const auto& corner = ctx.corner(name);
    auto lo = chr::library_run_options(corner, chr::LibraryGrids::ci(), ctx.jobs);
    lo.char_opt.error_points = defaults::kCiErrorPoints;  // a few per table in CI, every midpoint in a full run
    lo.cells = kSampleCells;
    auto run = chr::run_corner(*ctx.engine, corner, cat, lo);
    const std::string path = fmt::format("{}/ebcml_{}.lib", lib_dir, corner.name);
    liberty::write_library_file(chr::corner_library(run), path);
    write_file_atomic(sta::c2q_sidecar_path(path), chr::c2q_sidecar_text(run));
    lib_paths.push_back(path);
    step("liberty " + path, seconds_since(t0));
  }

  // 2. OpenSTA and Yosys on every library.
  auto lc = sta::check_dir(lib_dir, spice::work_root_default());
  if (auto w = sta::c2q_model_worst_pct(lib_paths)) lc.set_c2q_model_worst_pct(*w);
  int sta_warnings = 0;
  for (auto& l : lc.libs) {
    sta_warnings += l.sta_warnings;
    for (auto& e : l.errors) failures.push_back(e);
  }
  // Content checks (issue 11): every finding in <out>/content_errors.txt, the first of each kind here.
  // A bounded field below (0).
  int content_errors = 0;
  {
    std::string all;
    std::set<std::string> shown;
    for (auto& l : lc.libs)
      for (auto& e : l.content.errors) {
        all += e.line + "\n";
        ++content_errors;
        if (shown.insert(e.kind).second) fmt::print("{}\n", e.line);
      }
    write_file_atomic(out + "/content_errors.txt", all);
    fmt::print("{} (all in {}/content_errors.txt)\n", lc.content_summary(), out);
  }
  fmt::print("{}\n", lc.result_line());
  step("libcheck", seconds_since(t0));

  CheckFigures fig;
  fig.sta_warnings = sta_warnings;
  fig.content_errors = content_errors;
  // 2b. Every entry type of every library against the independent check's own decks (issue 21).
  for (auto& path : lib_paths) {
    XcheckOptions xo;
    xo.lib = path;
    xo.report = out + "/xcheck_" + fs::path(path).stem().string() + ".md";
    fig.xcheck_mismatches += run_xcheck(ctx, xo).mismatches;
  }
  step("xcheck", seconds_since(t0));
  // 3. The divide-by-4 at tt with the sample's library (its SPEF read by OpenSTA).
  {
    divider::DividerOptions dopt;
    dopt.lib_dir = lib_dir;
    dopt.work_dir = out + "/divider";
    dopt.jobs = ctx.jobs;
    auto r = divider::run_divider(*ctx.engine, ctx.corner(kSampleCorners.front()), cat, "r", dopt);
    fmt::print("{}\n", r.result_line());
    fig.divider = divider_figures({r});
    step("divider", seconds_since(t0));
  }

  // 3b. Designs: Yosys onto the sample's tt library, OpenSTA from the library alone, ngspice on the
  //     same netlist: function against Icarus Verilog, path, fmax, power and its dynamic part (worst
  //     over the designs).
  std::vector<design::DesignRun> design_runs;
  for (auto& rtl : kDesignRtls) {
    design::FlowOptions fo;
    fo.rtl = deck::project_dir() + "/" + rtl;
    fo.lib_dir = lib_dir;
    fo.work_dir = out + "/design";
    fo.corners = {ctx.corner(kSampleCorners.front())};
    fo.cycles = 16;
    fo.jobs = ctx.jobs;
    fo.design.fmax_rel_res = kDesignFmaxResolution;
    auto res = design::run_design_flow(*ctx.engine, cat, fo);
    for (auto& r : res.runs) {
      if (!r.error.empty()) throw Error::passed(r.error);
      fmt::print("{}\n", r.result_line());
      // A function failure is judged by its bounded field below (design_function_fails); its first
      // wrong output is named here.
      if (!r.function.pass) fmt::print("design {} {}: function FAIL: {}\n", r.top, r.corner, r.function.first_failure);
      if (!r.path_measured || !r.fmax || !r.power_measured)
        failures.push_back(fmt::format("design {} {}: path, fmax or dynamic power not measured", r.top, r.corner));
      design_runs.push_back(r);
    }
    step("design " + rtl, seconds_since(t0));
  }

  // 4. Playback of the fitted delay model.
  {
    const auto& corner = ctx.corner(kSampleCorners.front());
    const auto res = playback_cells(ctx, corner, cat, kPlaybackCells);
    for (auto& r : res) {
      fmt::print("playback {} ({}): worst {:.2f} % over {} unseen points\n", r.cell, r.form, r.worst_pct,
                 r.points.size());
      fig.playback_worst_pct = std::max(fig.playback_worst_pct, r.worst_pct);
    }
    step("playback", seconds_since(t0));
  }

  // 5. Kit reference.
  KitrefOptions ko;
  ko.cells = kKitCells;
  ko.corners = {kSampleCorners.front()};
  auto kr = kitref_study(ctx, ko);
  for (auto& run : kr.failed_runs) fmt::print("kitref: {} failed: its tables are not in the median\n", run);
  step("kitref", seconds_since(t0));

  // 6. Planted faults.
  auto fr = run_fault_check(ctx, kSampleCorners.front());
  fmt::print("{}\n", faults::fault_table(fr));
  step("faults", seconds_since(t0));

  if (!fresh.empty()) fs::remove_all(fresh);
  // Bounded fields: outside the bound is a failure unless GAPS.md has its row (report/gaps.h).
  fig.faults_missed = static_cast<int>(fr.faults.size()) - fr.caught();
  fig.baseline_passes = fr.baseline_passes();
  fig.kitref_median_pct = kr.worst_median_pct;
  fig.kitref_failed_cells = static_cast<int>(kr.failed_runs.size());
  fig.design = design_figures(design_runs);
  fig.elapsed_s = seconds_since(t0);
  std::vector<std::string> known;
  for (auto& f : report::judge_fields(check_fields(fig), gaps, &known))
    failures.push_back(f);
  for (auto& k : known) warn(3616, "check: known gap: " + k);
  for (auto& f : failures) warn(3617, "check: " + f);
  fmt::print("RESULT faults_caught={}/{} kitref_median_pct={:.1f} kitref_failed_cells={} playback_worst_pct={:.2f} "
             "sta_warnings={} content_errors={} xcheck_mismatches={} divider_path_err_pct={:.2f} divider_fmax_err_pct={:.2f} "
             "divider_power_err_pct={:.2f} design_path_err_pct={:.2f} design_fmax_err_pct={:.2f} "
             "design_power_err_pct={:.2f} design_dynamic_power_err_pct={:.2f} design_limit_violations={} elapsed_s={:.0f}\n",
             fr.caught(), fr.faults.size(), kr.worst_median_pct, kr.failed_runs.size(), fig.playback_worst_pct, sta_warnings,
             content_errors, fig.xcheck_mismatches, fig.divider.path_err_pct, fig.divider.fmax_err_pct, fig.divider.power_err_pct,
             fig.design.path_err_pct, fig.design.fmax_err_pct, fig.design.power_err_pct,
             fig.design.dynamic_power_err_pct, fig.design.limit_violations, fig.elapsed_s);
  std::fflush(stdout);
  if (!failures.empty()) throw Error(3601, fmt::format("check: {} failure(s), first: {}", failures.size(), failures.front()));
}

}  // namespace ebcml::study
