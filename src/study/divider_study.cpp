#include "study/divider_study.h"

#include <chrono>
#include <cstdio>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "cells/catalog.h"
#include "deck/render.h"
#include "divider/divider_report.h"
#include "divider/divider_run.h"
#include "spice/runner.h"
#include "study/check_fields.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::study {

std::vector<std::string> divider_verdict(const std::vector<divider::DividerRun>& runs,
                                         const std::vector<report::Gap>& gaps, std::vector<std::string>* known) {
  return report::judge_fields(divider_fields(divider_figures(runs)), gaps, known);  // gate: divider.verdict
}

void divider_study(Context& ctx, const DividerStudyOptions& o) {
  auto t0 = std::chrono::steady_clock::now();
  // Read first: a malformed list stops the command before any simulation.
  const auto gaps = report::load_gaps(report::default_gaps_path());
  auto cat = cells::load_catalog(cells::default_catalog_path());
  divider::DividerOptions dopt;
  dopt.lib_dir = o.lib_dir;
  dopt.work_dir = o.work_dir.empty() ? spice::work_root_default() + "/divider" : o.work_dir;
  dopt.jobs = ctx.jobs;
  std::vector<divider::DividerRun> runs;
  for (auto& c : o.corners)
    for (auto& v : o.variants) {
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
  if (!o.no_report) {
    std::string path = o.report.empty() ? deck::project_dir() + "/reports/divider.md" : o.report;
    std::string cmdline = "ebcml -j " + std::to_string(ctx.jobs) + " divider";
    for (auto& c : o.corners) cmdline += " --corner " + c;
    for (auto& v : o.variants) cmdline += " --variant " + v;
    if (!o.lib_dir.empty()) cmdline += " --lib-dir " + o.lib_dir;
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
  std::fflush(stdout);
  std::vector<std::string> known;
  const auto outside = divider_verdict(runs, gaps, &known);
  for (auto& k : known) warn(3674, "divider: known gap: " + k);
  const std::string outside_text = fmt::format("{}", fmt::join(outside, "; "));
  if (failed)
    throw Error(3604, fmt::format("divider: {} of {} corner/variant runs failed (see above){}", failed, runs.size(),
                                  outside.empty() ? "" : "; outside the bound: " + outside_text));
  if (!outside.empty())
    throw Error(3673, fmt::format("divider: {} figure(s) outside the bound: {}", outside.size(), outside_text));
}

}  // namespace ebcml::study
