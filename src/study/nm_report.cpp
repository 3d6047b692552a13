#include "study/nm_report.h"

#include <set>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "report/gnuplot.h"
#include "report/histogram.h"
#include "report/provenance.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::study {

void nm_report(const GlobalOptions& g, const NmOptions& o) {
  const auto t23 = table_2_3(o.table);
  auto ctx = open_context(g);
  const auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto rows = run_nm_cells(ctx, cat, o.cells, o.corners);
  std::vector<double> all_pct;
  std::set<std::string> names;
  for (auto& r : rows) {
    names.insert(r.cell);
    if (r.err_pct()) all_pct.push_back(*r.err_pct());
  }
  const auto dc = nm_rows_table(rows);
  fmt::print("Table 2.3 (book §2.2.2, single-ended CML) vs eq. (2.24)\n{}\n{}\n\n", report::markdown_table(t23.table),
             t23.note);
  fmt::print("DC transfer sweeps (ngspice)\n{}\n{}\n\nerror % histogram (all rows with a formula)\n{}\n",
             report::markdown_table(dc), nm_rows_note(), report::text_histogram(all_pct, 10.0));
  if (!o.plot.empty()) {
    report::Plot p;
    p.png_path = o.plot;
    p.title = fmt::format("Table 2.3 vs eq. (2.24), V_T = {:g} mV", t23.check.vt_v * 1e3);
    p.xlabel = "V_SWING (mV)";
    p.ylabel = "NM (mV)";
    report::Series book{"book Table 2.3", {}, {}, "points"}, eq{"eq. (2.24)", {}, {}, "lines"};
    for (size_t i = 0; i < t23.rows.size(); ++i) {
      book.x.push_back(t23.rows[i].vswing_mv);
      book.y.push_back(t23.rows[i].nm_book_mv);
      eq.x.push_back(t23.rows[i].vswing_mv);
      eq.y.push_back(t23.check.nm_formula_mv[i]);
    }
    p.series = {book, eq};
    if (!report::plot_png(p)) warn(3615, fmt::format("{}: not written (gnuplot not installed)", o.plot));
  }
  if (!o.report.empty()) {
    std::string md = "# Noise margins\n\n" + report::provenance_line() +
                     "\n\n## Noise margin: book Table 2.3 vs eq. (2.24)\n\n" + report::markdown_table(t23.table) + "\n" +
                     t23.note + "\n\n## Noise margin: DC sweeps in ngspice\n\n" + report::markdown_table(dc) + "\n" +
                     nm_rows_note() + "\n\nError histogram (NM meas vs formula, %):\n\n```\n" +
                     report::text_histogram(all_pct, 10.0) + "```\n";
    write_file_atomic(o.report, md);
  }
  fmt::print("RESULT table_rows={} table_worst_mv={:.2f} dc_cells={} dc_worst_pct={:.1f} dc_r_worst_pct={:.1f}\n",
             t23.rows.size(), t23.check.worst_abs_mv(), names.size(), bipolar_worst_pct(rows, o.corners.front()),
             bipolar_r_worst_pct(rows));
}

}  // namespace ebcml::study
