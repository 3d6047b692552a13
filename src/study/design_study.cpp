#include "study/design_study.h"

#include <chrono>
#include <cstdio>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "cells/catalog.h"
#include "deck/render.h"
#include "design/design_report.h"
#include "spice/runner.h"
#include "study/check_fields.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::study {

std::vector<std::string> design_verdict(const std::vector<design::DesignRun>& runs, const std::vector<report::Gap>& gaps,
                                        std::vector<std::string>* known) {
  return report::judge_fields(design_fields(design_figures(runs)), gaps, known);  // gate: design.verdict
}

void design_study(Context& ctx, DesignStudyOptions o) {
  auto t0 = std::chrono::steady_clock::now();
  // Read first: a malformed list stops the command before any simulation.
  const auto gaps = report::load_gaps(report::default_gaps_path());
  auto cat = cells::load_catalog(cells::default_catalog_path());
  auto& f = o.flow;
  if (f.work_dir.empty()) f.work_dir = spice::work_root_default() + "/design";
  for (auto& c : o.corners) f.corners.push_back(ctx.corner(c));
  f.design.fmax = !o.no_fmax;
  if (o.max_step_ps > 0) f.design.max_step_s = o.max_step_ps * 1e-12;
  f.jobs = ctx.jobs;
  auto res = design::run_design_flow(*ctx.engine, cat, f);
  for (auto& r : res.runs)
    if (!r.error.empty()) warn(3618, fmt::format("design {} {}: {}", r.top, r.corner, r.error));
  design::HandoffCrossCheck handoff;
  if (!o.no_handoff) handoff = design::handoff_cross_check(*ctx.engine, cat, f);
  fmt::print("{}", design::design_summary(res));
  if (!o.no_report) {
    std::string path = o.report.empty()
                           ? fmt::format("{}/reports/design-{}.md", deck::project_dir(), res.input.netlist.top)
                           : o.report;
    std::string cmdline = "ebcml -j " + std::to_string(ctx.jobs) + " design " + f.rtl;
    for (auto& c : o.corners) cmdline += " --corner " + c;
    if (!f.lib_dir.empty()) cmdline += " --lib-dir " + f.lib_dir;
    if (f.cycles != design::FlowOptions{}.cycles) cmdline += " --cycles " + std::to_string(f.cycles);
    if (!f.netlist.empty()) cmdline += " --netlist " + f.netlist;
    write_file_atomic(path, design::design_report(res, handoff, f, cmdline));
    fmt::print("report {}\n", path);
  }
  fmt::print("wall {:.0f} s with {} jobs\n",
             std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(), ctx.jobs);
  int failed = 0;
  for (auto& r : res.runs) {
    if (r.error.empty())
      fmt::print("{}\n", r.result_line());
    else
      ++failed;
  }
  std::fflush(stdout);
  // A function that differs from the RTL is the bounded field design_function_fails (the first
  // wrong output of each such corner is in the summary above).
  std::vector<std::string> known;
  const auto outside = design_verdict(res.runs, gaps, &known);
  for (auto& k : known) warn(3672, "design: known gap: " + k);
  const std::string outside_text = fmt::format("{}", fmt::join(outside, "; "));
  if (failed)
    throw Error(3602, fmt::format("design: {} of {} corner runs failed (see above){}", failed, res.runs.size(),
                                  outside.empty() ? "" : "; outside the bound: " + outside_text));
  if (!outside.empty())
    throw Error(3671, fmt::format("design: {} figure(s) outside the bound: {}", outside.size(), outside_text));
}

}  // namespace ebcml::study
