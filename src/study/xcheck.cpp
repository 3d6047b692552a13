#include "study/xcheck.h"

#include <cmath>
#include <iostream>
#include <map>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "report/markdown.h"
#include "report/provenance.h"
#include "util/error.h"
#include "util/text.h"
#include "xcheck/bench.h"
#include "xcheck/plan.h"
#include "xcheck/tolerance.h"

namespace ebcml::study {

namespace {

std::string value_text(double si, const xcheck::Tolerance& t) {
  if (!std::isfinite(si)) return "none";
  return fmt::format("{:.6g}{}{}", si / t.unit_si, t.unit.empty() ? "" : " ", t.unit);
}

std::string tolerance_text(const xcheck::Tolerance& t) {
  if (t.rel == 0 && t.abs == 0) return "equal";
  std::string s;
  if (t.rel > 0) s = fmt::format("{:g} %", t.rel * 100);
  if (t.abs > 0) s += fmt::format("{}{:g} {}", s.empty() ? "" : " or ", t.abs / t.unit_si, t.unit);
  return s;
}

std::string mismatch_line(const xcheck::Checked& c) {
  const auto& e = *c.entry;
  const auto& t = xcheck::tolerance(e.type);
  if (!c.error.empty()) return fmt::format("MISMATCH {} {} {}: no value: {}", e.cell, e.type, e.where, c.error);
  return fmt::format("MISMATCH {} {} {}: library {}, check {}{} (tolerance {})", e.cell, e.type, e.where,
                     value_text(e.library, t), value_text(c.check, t),
                     std::isfinite(c.beside) ? ", pass-fail " + value_text(c.beside, t) : "", tolerance_text(t));
}

// One line per entry type (entries, worst relative and absolute error, tolerance, mismatches), then
// one line per mismatch.
std::string summary(const xcheck::Outcome& o) {
  struct Sum {
    int n = 0, bad = 0;
    double worst_pct = 0, worst_abs = 0;
  };
  std::map<std::string, Sum> by;
  for (auto& c : o.rows) {
    auto& s = by[c.entry->type];
    ++s.n;
    s.bad += c.mismatch ? 1 : 0;
    if (!c.error.empty()) continue;
    if (std::isfinite(c.err_pct)) s.worst_pct = std::max(s.worst_pct, std::abs(c.err_pct));
    if (std::isfinite(c.err)) s.worst_abs = std::max(s.worst_abs, std::abs(c.err));
  }
  std::string out = fmt::format("{:<20} {:>7} {:>11} {:>14} {:>16} {:>10}\n", "entry type", "entries", "worst %",
                                "worst abs", "tolerance", "mismatches");
  for (auto& t : xcheck::tolerances()) {
    auto it = by.find(t.type);
    if (it == by.end()) continue;
    const auto& s = it->second;
    out += fmt::format("{:<20} {:>7} {:>11.3g} {:>14} {:>16} {:>10}\n", t.type, s.n, s.worst_pct,
                       value_text(s.worst_abs, t), tolerance_text(t), s.bad);
  }
  for (auto& c : o.rows)
    if (c.mismatch) out += mismatch_line(c) + "\n";
  return out;
}

void write_report(const xcheck::Outcome& o, const std::string& path, const std::string& sum) {
  report::Table tab;
  tab.header = {"cell", "type", "entry", "library", "check", "pass-fail", "error %", "tolerance", ""};
  tab.align = {report::Align::left, report::Align::left, report::Align::left, report::Align::right,
               report::Align::right, report::Align::right, report::Align::right, report::Align::left,
               report::Align::left};
  for (auto& c : o.rows) {
    const auto& t = xcheck::tolerance(c.entry->type);
    tab.rows.push_back({c.entry->cell, c.entry->type, c.entry->where, value_text(c.entry->library, t),
                        c.error.empty() ? value_text(c.check, t) : "none",
                        std::isfinite(c.beside) ? value_text(c.beside, t) : "",
                        std::isfinite(c.err_pct) && c.error.empty() ? fmt::format("{:.3f}", c.err_pct) : "",
                        tolerance_text(t), c.mismatch ? "MISMATCH" : ""});
  }
  write_file_atomic(path, fmt::format("# Independent check of {}\n\n{}\n\n`ebcml xcheck {}`: {}\n\n```\n{}```\n\n{}",
                                      o.lib, report::provenance_line(), o.lib, o.result_line(), sum,
                                      report::markdown_table(tab)));
}

}  // namespace

xcheck::Outcome run_xcheck(Context& ctx, const XcheckOptions& o) {
  const auto catalog = cells::load_catalog(cells::default_catalog_path());
  const auto lib = liberty::LibertyFile::read(o.lib);
  auto benches = xcheck::read_benches(lib, catalog, ctx.corners);
  if (!o.cells.empty()) {
    std::vector<xcheck::Bench> kept;
    for (auto& name : o.cells) {
      bool found = false;
      for (auto& b : benches)
        if (b.cell->name == name) {
          kept.push_back(b);
          found = true;
        }
      if (!found) throw Error(3791, fmt::format("{}: --cells {}: no such cell in the library", o.lib, name));
    }
    benches = kept;
  }
  const auto plan = xcheck::plan_library(lib, std::move(benches));
  const auto results = xcheck::run_probes(*ctx.engine, plan, ctx.jobs);
  auto out = xcheck::evaluate(plan, results, o.lib);
  std::cout << fmt::format("xcheck {}: {} probes for {} entries\n", o.lib, plan.probes.size(), out.rows.size());
  const std::string sum = summary(out);
  std::cout << sum;
  if (!o.report.empty()) write_report(out, o.report, sum);
  std::cout << out.result_line() << std::endl;
  return out;
}

void xcheck_library(Context& ctx, const XcheckOptions& o) {
  auto out = run_xcheck(ctx, o);
  if (out.mismatches > 0)
    throw Error(3792, fmt::format("{}: {} of {} entries outside their tolerance or without a value (MISMATCH lines above)",
                                  o.lib, out.mismatches, out.rows.size()));
}

}  // namespace ebcml::study
