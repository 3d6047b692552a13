// ebcml nm: static levels (use case 4). (a) eq. (2.24) recomputed against the book's Table 2.3 row
// by row at the book's room-temperature V_T; (b) the real cells (cli/nm_study.cpp: the npn13G2 CML
// latch held transparent, every SCL buffer variant) sized at their family's nominal point and
// DC-swept in ngspice at the tt corners over temperature: the slope -1 points, NM_H, NM_L, NM,
// compared with eq. (2.14)/(2.24) (bipolar) and eq. (2.47) (MOS); the bipolar rows also with the
// transfer that keeps the card's resistances, high injection and self-heating (fit/bipolar_dc.h).
#include <memory>
#include <set>

#include <fmt/format.h>

#include "cells/catalog.h"
#include "cli/commands.h"
#include "cli/nm_study.h"
#include "report/gnuplot.h"
#include "report/histogram.h"
#include "util/text.h"

namespace ebcml::cli {

void add_nm(CLI::App& app, GlobalOptions& g) {
  struct Opts {
    std::string table = deck::project_dir() + "/tests/fixtures/alioto_palumbo_table_2_3.csv";
    std::vector<std::string> corners = {"tt_1p20V_25C", "tt_1p20V_m40C", "tt_1p20V_125C"};
    std::vector<std::string> cells = nm_cell_names();
    std::string report, plot;
  };
  auto o = std::make_shared<Opts>();
  auto* cmd = app.add_subcommand("nm", "noise margins: book Table 2.3 vs eq. (2.24), DC sweeps vs eq. (2.14)/(2.47)");
  cmd->add_option("--table", o->table, "the book's Table 2.3 as CSV (rc_iss_mv,vswing_mv,nm_mv,book_line)");
  cmd->add_option("--corner", o->corners, "corners of the DC sweeps (repeatable; the first is the reference)");
  cmd->add_option("--cell", o->cells, "cells of cells.yaml to sweep (repeatable; default: CML latches, SCL buffers)");
  cmd->add_option("--report", o->report, "write a markdown report (tables) to this file");
  cmd->add_option("--plot", o->plot, "PNG of Table 2.3 vs eq. (2.24) (needs gnuplot; skipped when absent)");
  cmd->callback([&g, o] {
    const auto t23 = table_2_3(o->table);
    auto ctx = open_context(g);
    const auto cat = cells::load_catalog(cells::default_catalog_path());
    const auto rows = run_nm_cells(ctx, cat, o->cells, o->corners);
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
    if (!o->plot.empty()) {
      report::Plot p;
      p.png_path = o->plot;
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
      if (!report::plot_png(p)) fmt::print(stderr, "gnuplot not installed: {} not written\n", o->plot);
    }
    if (!o->report.empty()) {
      std::string md = "## Noise margin: book Table 2.3 vs eq. (2.24)\n\n" + report::markdown_table(t23.table) + "\n" +
                       t23.note + "\n\n## Noise margin: DC sweeps in ngspice\n\n" + report::markdown_table(dc) + "\n" +
                       nm_rows_note() + "\n\nError histogram (NM meas vs formula, %):\n\n```\n" +
                       report::text_histogram(all_pct, 10.0) + "```\n";
      write_file_atomic(o->report, md);
    }
    fmt::print("RESULT table_rows={} table_worst_mv={:.2f} dc_cells={} dc_worst_pct={:.1f} dc_r_worst_pct={:.1f}\n",
               t23.rows.size(), t23.check.worst_abs_mv(), names.size(), bipolar_worst_pct(rows, o->corners.front()),
               bipolar_r_worst_pct(rows));
  });
}

}  // namespace ebcml::cli
