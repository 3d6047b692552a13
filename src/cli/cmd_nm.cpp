// ebcml nm: static levels (use case 4). (a) eq. (2.24) recomputed against the book's Table 2.3 row
// by row at the book's room-temperature V_T; (b) DC sweeps of the CML and SCL cells in ngspice,
// single-ended and differential, at the tt corners over temperature: the slope -1 points, NM_H,
// NM_L, NM, compared with eq. (2.14)/(2.24) (bipolar) and eq. (2.47) (MOS).
#include <cmath>
#include <map>
#include <memory>
#include <set>

#include <fmt/format.h>

#include "cli/commands.h"
#include "fit/dc_nm.h"
#include "fit/nm_table.h"
#include "fit/noise_margin.h"
#include "report/gnuplot.h"
#include "report/histogram.h"
#include "report/markdown.h"
#include "spice/pool.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::cli {

namespace {

// The cells swept by default: the project's test inverters (tests/cases). Cells of cells/ are
// added here by netlist, subckt and ports (fit::buffer_cell) with their device kind.
std::vector<fit::DcNmSpec> default_nm_cells(const std::string& cml_params) {
  const std::string cases = deck::project_dir() + "/tests/cases/";
  auto cml = fit::default_dc_spec(fit::Device::bipolar);
  cml.cell = fit::buffer_cell("cml_inv_nm", cases + "cml_buf_nm.sp", "cml_buf_nm", "VCC", 2.5, "VBB", 1.2, "!A");
  cml.bias_port = "VBB";
  cml.params = cml_params;
  auto scl = fit::default_dc_spec(fit::Device::mos);
  scl.cell = fit::buffer_cell("scl_inv_nm", cases + "scl_buf_nm.sp", "scl_buf_nm", "VDD", 1.2, "VBN", 0.6, "!A");
  scl.bias_port = "VBN";
  return {cml, scl};
}

std::string mv(double v, int prec = 1) { return fmt::format("{:.{}f}", v * 1e3, prec); }

struct Row {
  fit::DcNmResult r;
  std::optional<double> formula_v;
  std::optional<double> err_pct() const {
    if (!formula_v) return std::nullopt;
    return (r.nm_v - *formula_v) / *formula_v * 100.0;
  }
};

}  // namespace

void add_nm(CLI::App& app, GlobalOptions& g) {
  struct Opts {
    std::string table = deck::project_dir() + "/tests/fixtures/alioto_palumbo_table_2_3.csv";
    std::vector<std::string> corners = {"tt_1p20V_25C", "tt_1p20V_m40C", "tt_1p20V_125C"};
    std::string report, plot, cml_params;
  };
  auto o = std::make_shared<Opts>();
  auto* cmd = app.add_subcommand("nm", "noise margins: book Table 2.3 vs eq. (2.24), DC sweeps vs eq. (2.14)/(2.47)");
  cmd->add_option("--table", o->table, "the book's Table 2.3 as CSV (rc_iss_mv,vswing_mv,nm_mv,book_line)");
  cmd->add_option("--corner", o->corners, "corners of the DC sweeps (repeatable; the first is the reference)");
  cmd->add_option("--report", o->report, "write a markdown report (tables) to this file");
  cmd->add_option("--cml-params", o->cml_params, "instance parameters of the CML test inverter, e.g. nx=4");
  cmd->add_option("--plot", o->plot, "PNG of Table 2.3 vs eq. (2.24) (needs gnuplot; skipped when absent)");
  cmd->callback([&g, o] {
    // (a) Table 2.3 at the book's V_T.
    const auto rows = fit::load_nm_table(o->table);
    const double vt = fit::kBookRoomVt_v;
    const auto chk = fit::check_nm_table(rows, vt);
    const auto range = fit::vt_range_reproducing(rows, 0.5);
    const auto at300 = fit::check_nm_table(rows, fit::thermal_voltage_v(300.0 - 273.15));
    report::Table t23{{"R_C*I_SS (mV)", "V_SWING (mV)", "NM book (mV)", "NM eq. 2.24 (mV)", "diff (mV)", "book line"},
                      {report::Align::right, report::Align::right, report::Align::right, report::Align::right,
                       report::Align::right, report::Align::right},
                      {}};
    std::vector<double> t23_pct;
    for (size_t i = 0; i < rows.size(); ++i) {
      t23.rows.push_back({fmt::format("{:g}", rows[i].rc_iss_mv), fmt::format("{:g}", rows[i].vswing_mv),
                          fmt::format("{:g}", rows[i].nm_book_mv), fmt::format("{:.2f}", chk.nm_formula_mv[i]),
                          fmt::format("{:+.2f}", chk.err_mv[i]), std::to_string(rows[i].book_line)});
      t23_pct.push_back(chk.err_mv[i] / rows[i].nm_book_mv * 100.0);
    }
    std::string vt_note = fmt::format(
        "V_T = {:.1f} mV: the book's room temperature (§2.2.1: \"room temperature (i.e., by assuming V_T ≈ 25 mV)\"), "
        "kT/q at {:.1f} K. Worst row V_SWING = {:g} mV: {:+.2f} mV. Every row rounds to the book's value for "
        "V_T in [{:.3f}, {:.3f}] mV; with kT/q at 300 K ({:.2f} mV) the worst row is off by {:.2f} mV.",
        vt * 1e3, vt / fit::kBoltzmannOverCharge_VperK, rows[chk.worst].vswing_mv, chk.err_mv[chk.worst],
        range.lo_v * 1e3, range.hi_v * 1e3, at300.vt_v * 1e3, at300.worst_abs_mv());

    // (b) DC sweeps.
    auto ctx = open_context(g);
    const auto cells = default_nm_cells(o->cml_params);
    std::vector<std::unique_ptr<Row>> results;
    std::vector<std::function<void()>> jobs;
    for (auto& cs : cells)
      for (auto& cn : o->corners)
        for (auto mode : {fit::DcMode::single_ended, fit::DcMode::differential}) {
          results.push_back(std::make_unique<Row>());
          Row* slot = results.back().get();
          const auto& corner = ctx.corner(cn);
          jobs.push_back([&ctx, &cs, &corner, mode, slot] {
            slot->r = fit::measure_dc_nm(*ctx.engine, corner, cs, mode);
            slot->formula_v = fit::nm_formula_v(slot->r);
          });
        }
    auto rep = spice::run_pool(jobs, ctx.jobs, "nm");
    if (!rep.errors.empty())
      throw Error(rep.errors.size() == 1 ? rep.errors.front()
                                         : fmt::format("{} (and {} more failed sweeps)", rep.errors.front(),
                                                       rep.errors.size() - 1));
    report::Table dc{{"cell", "device", "corner", "mode", "Iss (mA)", "V_SWING (mV)", "A_V", "A_V book", "V_IL (mV)", "V_IH (mV)",
                      "NM_H (mV)", "NM_L (mV)", "NM meas (mV)", "NM formula (mV)", "formula", "error %"},
                     {report::Align::left, report::Align::left, report::Align::left, report::Align::left,
                      report::Align::right, report::Align::right, report::Align::right, report::Align::right,
                      report::Align::right, report::Align::right, report::Align::right, report::Align::right,
                      report::Align::right, report::Align::right, report::Align::left, report::Align::right},
                     {}};
    double worst_tt = 0;
    std::vector<double> all_pct;
    std::set<std::string> cell_names;
    for (auto& rp : results) {
      const auto& r = rp->r;
      cell_names.insert(r.cell);
      auto e = rp->err_pct();
      if (e) all_pct.push_back(*e);
      if (e && r.device == fit::Device::bipolar && r.corner == o->corners.front())
        worst_tt = std::max(worst_tt, std::fabs(*e));
      const char* which = !rp->formula_v ? "none (book: differential only)"
                          : r.device == fit::Device::bipolar ? (r.mode == fit::DcMode::differential ? "eq. 2.14" : "eq. 2.24")
                                                              : "eq. 2.47";
      dc.rows.push_back({r.cell, fit::to_string(r.device), r.corner, fit::to_string(r.mode),
                         fmt::format("{:.4f}", r.iss_a * 1e3), mv(r.vswing_v), fmt::format("{:.3f}", r.av),
                         r.device == fit::Device::bipolar
                             ? fmt::format("{:.3f}", r.vswing_v / (4 * fit::thermal_voltage_v(r.temp_c)))
                             : "-",
                         mv(r.vil_v), mv(r.vih_v), mv(r.nm_h_v), mv(r.nm_l_v), mv(r.nm_v),
                         rp->formula_v ? mv(*rp->formula_v) : "-", which, e ? fmt::format("{:+.1f}", *e) : "-"});
    }
    std::string dc_note =
        "v_i, v_o: differential = v(A_P)-v(A_N), v(Z_N)-v(Z_P) of the buffer netlist read as an inverter; "
        "single-ended = v(A_P)-V_REF with A_N at V_REF, v(Z_N)-V_REF, V_REF = the cell's own mid-swing. "
        "NM_H = V_OHmin-V_IHmin, NM_L = V_ILmax-V_OLmax at the slope -1 points; V_T = kT/q at the corner; "
        "eq. 2.47 at the measured differential swing and gain. error % = (NM meas - NM formula)/NM formula. "
        "A_V is the measured |slope| at the threshold; A_V book = V_SWING/(4 V_T) (eq. 2.10/2.22), the ideal "
        "current switch without emitter and base resistance: the measured gain below it is what lowers the "
        "measured NM. Eq. 2.14 (differential, V_SWING = 2 R_C I_SS) and eq. 2.24 (single-ended, V_SWING = R_C I_SS) "
        "are one expression; the differential NM is in differential volts, slightly more than twice the "
        "single-ended NM of the same R_C I_SS (book §2.2.2). The book has no single-ended SCL formula.";
    fmt::print("Table 2.3 (book §2.2.2, single-ended CML) vs eq. (2.24)\n{}\n{}\n\n", report::markdown_table(t23),
               vt_note);
    fmt::print("DC transfer sweeps (ngspice)\n{}\n{}\n\nerror % histogram (all rows with a formula)\n{}\n",
               report::markdown_table(dc), dc_note, report::text_histogram(all_pct, 10.0));

    if (!o->plot.empty()) {
      report::Plot p;
      p.png_path = o->plot;
      p.title = fmt::format("Table 2.3 vs eq. (2.24), V_T = {:g} mV", vt * 1e3);
      p.xlabel = "V_SWING (mV)";
      p.ylabel = "NM (mV)";
      report::Series book{"book Table 2.3", {}, {}, "points"}, eq{"eq. (2.24)", {}, {}, "lines"};
      for (size_t i = 0; i < rows.size(); ++i) {
        book.x.push_back(rows[i].vswing_mv);
        book.y.push_back(rows[i].nm_book_mv);
        eq.x.push_back(rows[i].vswing_mv);
        eq.y.push_back(chk.nm_formula_mv[i]);
      }
      p.series = {book, eq};
      if (!report::plot_png(p)) fmt::print(stderr, "gnuplot not installed: {} not written\n", o->plot);
    }
    if (!o->report.empty()) {
      std::string md = "## Noise margin: book Table 2.3 vs eq. (2.24)\n\n" + report::markdown_table(t23) + "\n" +
                       vt_note + "\n\n## Noise margin: DC sweeps in ngspice\n\n" + report::markdown_table(dc) + "\n" +
                       dc_note + "\n\nError histogram (NM meas vs formula, %):\n\n```\n" +
                       report::text_histogram(all_pct, 10.0) + "```\n";
      write_file_atomic(o->report, md);
    }
    fmt::print("RESULT table_rows={} table_worst_mv={:.2f} dc_cells={} dc_worst_pct={:.1f}\n", rows.size(),
               chk.worst_abs_mv(), cell_names.size(), worst_tt);
  });
}

}  // namespace ebcml::cli
