// ebcml check: the CI sample, afresh from an empty cache (issue 7). A fixed small set of our cells
// at two corners is characterised and written as Liberty; OpenSTA reads every library, Yosys maps a
// counter onto each and OpenSTA times it with SDF written and read back (sta/libcheck.h); the
// divide-by-4 is timed in OpenSTA with the project's SPEF against ngspice (divider/); the fitted
// delay model is played back in ngspice; kit standard cells are compared with the kit's Liberty;
// the planted faults must all be caught. Any failure is an error after the summary. Last line:
// RESULT faults_caught=<k>/<n> kitref_median_pct=<x> playback_worst_pct=<y> sta_warnings=<w> elapsed_s=<t>
#include <chrono>
#include <cstdio>
#include <filesystem>

#include <unistd.h>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "char/liberty_run.h"
#include "cli/commands.h"
#include "cli/fault_check.h"
#include "cli/kitref_study.h"
#include "divider/divider_run.h"
#include "fit/fit_run.h"
#include "fit/playback.h"
#include "liberty/writer.h"
#include "report/gaps.h"
#include "spice/pool.h"
#include "spice/runner.h"
#include "sta/c2q_sidecar.h"
#include "sta/libcheck.h"
#include "util/error.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace ebcml::cli {

namespace {

// The CI sample: every cell kind Yosys needs to map the counter (AND2, inverter, flip-flop) and the
// cells the planted faults touch, rppd loads, and the PMOS-load latch (faults/fault_run.h).
const std::vector<std::string> kSampleCells = {"scl_buf_r",   "scl_inv_r",    "scl_and2_r", "scl_xor2_r",
                                               "scl_mux2_r",  "scl_dlatch_r", "scl_dlatch_p", "scl_dff_r"};
const std::vector<std::string> kSampleCorners = {"tt_1p20V_25C", "ss_1p08V_125C"};
const std::vector<std::string> kKitCells = {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xor2_1", "sg13g2_mux2_1",
                                            "sg13g2_dfrbp_1"};
const std::vector<std::string> kPlaybackCells = {"scl_buf_r", "scl_mux2_r"};
// Acceptance bounds (issues 4, 6, 7).
constexpr double kPlaybackBoundPct = 5.0;
constexpr double kKitrefMedianBoundPct = 25.0;
constexpr double kDividerBoundPct = 10.0;

double seconds_since(std::chrono::steady_clock::time_point t0) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
}

}  // namespace

void add_check(CLI::App& app, GlobalOptions& g) {
  struct Opts {
    std::string out_dir;
    bool reuse_cache = false;
  };
  auto o = std::make_shared<Opts>();
  auto* cmd = app.add_subcommand("check", "the CI sample from an empty cache: libraries, tool reads, divider, "
                                          "playback, kit reference, planted faults");
  cmd->add_option("-o,--out", o->out_dir, "folder for the libraries and logs (default $EBCML_WORK/check)");
  cmd->add_flag("--reuse-cache", o->reuse_cache, "use the cache (--cache) instead of a fresh empty one");
  cmd->callback([&g, o] {
    const auto t0 = std::chrono::steady_clock::now();
    GlobalOptions go = g;
    std::string fresh;
    if (!o->reuse_cache) {
      fresh = (fs::temp_directory_path() / fmt::format("ebcml-check-cache-{}", ::getpid())).string();
      fs::remove_all(fresh);
      go.cache_dir = fresh;
    }
    // Read first: a malformed list stops the check before any simulation.
    const auto gaps = report::load_gaps(report::default_gaps_path());
    auto ctx = open_context(go);
    auto cat = cells::load_catalog(cells::default_catalog_path());
    const std::string out = o->out_dir.empty() ? spice::work_root_default() + "/check" : o->out_dir;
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
      auto lo = chr::library_run_options(corner_vars(corner), chr::LibraryGrids{}, ctx.jobs);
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
    fmt::print("{}\n", lc.result_line());
    step("libcheck", seconds_since(t0));

    double divider_path_err = 0, divider_fmax_err = 0;
    // 3. The divide-by-4 at tt with the sample's library (its SPEF read by OpenSTA).
    {
      divider::DividerOptions dopt;
      dopt.lib_dir = lib_dir;
      dopt.work_dir = out + "/divider";
      dopt.jobs = ctx.jobs;
      dopt.corner_vars = corner_vars(ctx.corner(kSampleCorners.front()));
      auto r = divider::run_divider(*ctx.engine, ctx.corner(kSampleCorners.front()), cat, "r", dopt);
      fmt::print("{}\n", r.result_line());
      divider_path_err = std::abs(r.path_err_pct);
      divider_fmax_err = std::abs(r.fmax_err_pct);
      step("divider", seconds_since(t0));
    }

    // 4. Playback of the fitted delay model.
    double playback_worst = 0;
    {
      const auto& corner = ctx.corner(kSampleCorners.front());
      std::vector<fit::PlaybackResult> res(kPlaybackCells.size());
      std::vector<std::function<void()>> jobs;
      for (size_t k = 0; k < kPlaybackCells.size(); ++k)
        jobs.push_back([&, k] {
          const auto& cell = cat.cell(kPlaybackCells[k]);
          res[k] = fit::playback(*ctx.engine, corner, cell, fit::fit_cell(*ctx.engine, corner, cell));
        });
      auto rep = spice::run_pool(jobs, ctx.jobs, "playback");
      if (!rep.errors.empty()) throw Error(rep.errors.front());
      for (auto& r : res) {
        fmt::print("playback {} ({}): worst {:.2f} % over {} unseen points\n", r.cell, r.form, r.worst_pct,
                   r.points.size());
        playback_worst = std::max(playback_worst, r.worst_pct);
      }
      step("playback", seconds_since(t0));
    }

    // 5. Kit reference.
    KitrefOptions ko;
    ko.cells = kKitCells;
    ko.corners = {kSampleCorners.front()};
    auto kr = kitref_study(ctx, ko);
    step("kitref", seconds_since(t0));

    // 6. Planted faults.
    auto fr = run_fault_check(ctx, kSampleCorners.front());
    fmt::print("{}\n", faults::fault_table(fr));
    step("faults", seconds_since(t0));

    if (!fresh.empty()) fs::remove_all(fresh);
    // Bounded fields: outside the bound is a failure unless GAPS.md has its row (report/gaps.h).
    std::vector<report::BoundedField> bounded = {
        {"faults_missed", static_cast<double>(fr.faults.size()) - fr.caught(), 0},
        {"faults_baseline_pass", fr.baseline_passes() ? 1.0 : 0.0, 1, false},
        {"kitref_median_pct", kr.worst_median_pct, kKitrefMedianBoundPct},
        {"playback_worst_pct", playback_worst, kPlaybackBoundPct},
        {"sta_warnings", static_cast<double>(sta_warnings), 0},
        {"divider_path_err_pct", divider_path_err, kDividerBoundPct},
        {"divider_fmax_err_pct", divider_fmax_err, kDividerBoundPct}};
    std::vector<std::string> known;
    for (auto& f : report::judge_fields(bounded, gaps, &known))
      failures.push_back(f);
    for (auto& k : known) std::fprintf(stderr, "ebcml check: known gap: %s\n", k.c_str());
    for (auto& f : failures) std::fprintf(stderr, "ebcml check: %s\n", f.c_str());
    fmt::print("RESULT faults_caught={}/{} kitref_median_pct={:.1f} playback_worst_pct={:.2f} sta_warnings={} "
               "divider_path_err_pct={:.2f} divider_fmax_err_pct={:.2f} elapsed_s={:.0f}\n",
               fr.caught(), fr.faults.size(), kr.worst_median_pct, playback_worst, sta_warnings, divider_path_err,
               divider_fmax_err, seconds_since(t0));
    std::fflush(stdout);
    if (!failures.empty()) throw Error(fmt::format("check: {} failure(s), first: {}", failures.size(), failures.front()));
  });
}

}  // namespace ebcml::cli
