#include "char/liberty_report.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "char/corner_library.h"
#include "char/negative_delay.h"
#include "char/truth_report.h"
#include "report/markdown.h"
#include "report/provenance.h"

namespace ebcml::chr {

namespace {

using report::Align;

std::string f2(double x) { return fmt::format("{:.2f}", x); }
std::string f1(double x) { return fmt::format("{:.1f}", x); }

int count_arcs(const liberty::Cell& c) {
  int n = 0;
  for (auto& p : c.pins) n += static_cast<int>(p.timing.size());
  return n;
}

struct Range {
  double lo = INFINITY, hi = -INFINITY;
  void add(double x) { lo = std::min(lo, x), hi = std::max(hi, x); }
  std::string text(double scale) const { return fmt::format("{:.1f} .. {:.1f}", lo * scale, hi * scale); }
};

std::string corner_section(const CornerRun& r, const std::string& lib) {
  std::string s = fmt::format("## {}\n\n", r.corner.name);
  int cells = 0, arcs = 0, failed = 0;
  for (auto& cr : r.cells) {
    if (!cr.error.empty()) {
      ++failed;
      continue;
    }
    ++cells;
    arcs += count_arcs(cr.result.cell);
  }
  s += fmt::format("`{}`: {} cells, {} timing groups; wall {:.0f} s with {} jobs, {} ngspice runs (cached points are "
                   "not runs); {} points re-run at 1/sqrt(2) x the time step after \"timestep too small\". C_OX = {:.4g} fF/µm² "
                   "(decks/gate_cox.sp).\n\n",
                   lib, cells, arcs, r.wall_s, r.opt.jobs, r.ngspice_runs, r.step_retries, r.cox_f_per_m2 * 1e3);
  if (failed) {
    s += "Cells that failed at this corner (left out of the library):\n\n";
    for (auto& cr : r.cells)
      if (!cr.error.empty()) s += fmt::format("- {}: {}\n", cr.cell->name, cr.error);
    s += "\n";
  }

  report::Table t{{"cell", "Iss (µA)", "Vswing (mV)", "arcs", "pin", "C meas (fF) rise/fall", "C eq. 6.13 (fF)",
                   "meas / 6.13", "wall (s)"},
                  {Align::left, Align::right, Align::right, Align::right, Align::left, Align::right, Align::right,
                   Align::right, Align::right},
                  {}};
  for (auto& cr : r.cells) {
    if (!cr.error.empty()) continue;
    bool first = true;
    for (auto& in : cr.cell->inputs) {
      const auto& lc = cr.result.cell;
      double c = 0;
      for (auto& p : lc.pins)
        if (p.name == in) c = p.capacitance_f;
      auto rf = cr.result.pin_cap_rise_fall_f.at(in);
      const auto& g = cr.gate.at(in);
      double pred = g ? eq613_input_cap_f(*g, r.cox_f_per_m2) : 0;
      t.rows.push_back({first ? cr.cell->name : "", first ? f1(cr.bias.iss_a * 1e6) : "",
                        first ? f1(cr.bias.vswing_v * 1e3) : "", first ? std::to_string(count_arcs(lc)) : "",
                        in + (g && g->gates > 1 ? fmt::format(" ({} gates)", g->gates) : ""),
                        fmt::format("{:.2f} ({:.2f}/{:.2f})", c * 1e15, rf.first * 1e15, rf.second * 1e15),
                        g ? f2(pred * 1e15) : "- (npn)", g ? f2(c / pred) : "-", first ? f1(cr.wall_s) : ""});
      first = false;
    }
  }
  s += "### Cells and pin capacitance\n\nPin capacitance: charge into the P side over the input ramp / its step, "
       "median over the grid (rise/fall). eq. (6.13): 2/3 W_n L_n C_OX per gate on the pin's P node.\n\n" +
       report::markdown_table(t) + "\n";

  // Every delay below zero with the measured reason the library writes beside it (char/negative_delay.h).
  std::string neg;
  for (auto& cr : r.cells) {
    if (!cr.error.empty()) continue;
    for (auto& [key, note] : cr.result.cell.notes)
      if (key.rfind(kNegativeDelayPrefix, 0) == 0)
        neg += fmt::format("- {} {}: {}.\n", cr.cell->name, key.substr(kNegativeDelayPrefix.size()), note);
  }
  s += "### Delays below zero\n\n" +
       (neg.empty() ? std::string("None: every cell_rise and cell_fall value is at or above zero.\n\n")
                    : "Each is written with this measured reason beside it in its cell (a delay below zero without one "
                      "is refused).\n\n" + neg + "\n");

  bool any_cons = false;
  report::Table ct{{"cell", "check", "data", "pass-fail (ps)", "10 % (ps)", "10 % − pass-fail (ps)", "middle point p-f / 10 %",
                    "bracket ≤ (ps)", "transients"},
                   {Align::left, Align::left, Align::left, Align::right, Align::right, Align::right, Align::right,
                    Align::right, Align::right},
                   {}};
  for (auto& cr : r.cells) {
    if (!cr.error.empty()) continue;
    for (auto& c : cr.result.constraints) {
      any_cons = true;
      Range pf, po, d;
      double w = 0;
      for (size_t i = 0; i < c.pushout.values.size(); ++i)
        for (size_t j = 0; j < c.pushout.values[i].size(); ++j) {
          pf.add(c.passfail.values[i][j]);
          po.add(c.pushout.values[i][j]);
          d.add(c.pushout.values[i][j] - c.passfail.values[i][j]);
          w = std::max({w, c.pushout_width.values[i][j], c.passfail_width.values[i][j]});
        }
      size_t mi = c.pushout.values.size() / 2, mj = c.pushout.values[mi].size() / 2;
      ct.rows.push_back({cr.cell->name, c.timing_type, c.data_rise ? "rise" : "fall", pf.text(1e12), po.text(1e12),
                         d.text(1e12),
                         fmt::format("{:.1f} / {:.1f}", c.passfail.values[mi][mj] * 1e12, c.pushout.values[mi][mj] * 1e12),
                         f2(w * 1e12), std::to_string(c.transients)});
    }
  }
  if (any_cons) {
    s += "### Setup and hold: both criteria\n\nRanges over the constraint grid (clock x data transition); the middle "
         "point is index [" +
         std::to_string(r.opt.constraint_clock_s.size() / 2) + "][" + std::to_string(r.opt.constraint_data_s.size() / 2) +
         "]. pass-fail: the output reaches 90 % of its new level by the end of the window; 10 %: clock-to-Q "
         "pushout ≤ 10 % (latch setup: D->Q pushout; latch hold: the data edge adds ≤ 10 % of the swing to the held output's disturbance). "
         "The library carries the 10 % column.\n\n" +
         report::markdown_table(ct) + "\n";
    s += fmt::format("Bisection: requested resolution {:.2f} ps, widest final bracket {:.2f} ps", r.opt.resolution_s * 1e12,
                     r.resolution_measured_s * 1e12);
    for (auto& sc : r.steps)
      s += fmt::format("; halving the time step (fraction {:.3g} -> {:.3g} of the faster transition, and the step cap) on {} moved {} "
                       "values by at most {:.2f} ps",
                       sc.fraction_a, sc.fraction_b, sc.cell, sc.values, sc.worst_delta_s * 1e12);
    s += fmt::format(". Stated absolute bound: ±{:.0f} ps.\n\n", kConstraintAbsBound_s * 1e12);
  }

  s += truth_section(r);

  if (!r.c2q.empty()) {
    s += "### Clock-to-Q vs the book's latch extension (eq. 6.14)\n\n";
    for (auto& [name, f] : r.fits) {
      const auto& fr = f.forms.at(static_cast<size_t>(f.calculator));
      s += fmt::format("- fit {}: {} (unseen region-M worst {:.2f} % over {} points; stated bound {:.2f} %)\n", name,
                       fr.form.name(), fr.held_m.worst_pct, fr.held_m.n, f.bound_pct);
    }
    s += "\nPrediction: CK->Q by eq. (6.11), the scl_mux2 select (lower-level) arc S -> Z fit; D->Q by eq. (6.12), "
         "its data (upper-level) arc A -> Z fit (step input); each by the calculator (`ebcml predict`) at the target "
         "Iss the latch is biased for and the swing it measures at this corner, for the MUX equally designed: the "
         "latch's own devices, the fit sized with the latch netlist's finger width and read at its W_n "
         "(src/char/latch_c2q_model.h). CL' = CL + C_input + C_gd (eq. 6.14): C_input = the latch's measured D "
         "capacitance (a gate of the latch's devices with its drain on the opposite side, as each hold transistor "
         "has), C_gd = the hold transistor's gate-drain capacitance where the outputs cross (decks/gate_drain_cap.sp): "
         "its gate is the opposite output, so its C_gd sees twice the swing that eq. 6.11/6.12 count once. "
         "Measured: mean of cell_rise and cell_fall at the smallest input transition. A flip-flop's rising_edge CK->Q "
         "is its slave latch opening, so it is compared with the same latch prediction. Extension alone: the MUX with "
         "the latch's devices and tail bias measured at CL = 0 on the fit's delay deck (MUX(0)) plus eq. 6.11's "
         "0.69 R_D CL', R_D = Vswing/(2 Iss): the same eq. 6.14 without the fit, which separates the fit's error "
         "from the extension's.\n\n";
    report::Table m{{"cell", "arc", "W_n (um)", "C_input (fF)", "C_gd (fF)", "CL (fF)", "CL' (fF)", "model (ps)",
                     "measured (ps)", "error %", "MUX(0) (ps)", "extension alone (ps)", "error %"},
                    {Align::left, Align::left, Align::right, Align::right, Align::right, Align::right, Align::right,
                     Align::right, Align::right, Align::right, Align::right, Align::right, Align::right},
                    {}};
    for (auto& tb : r.c2q)
      for (size_t k = 0; k < tb.rows.size(); ++k) {
        auto& row = tb.rows[k];
        m.rows.push_back({k ? "" : tb.cell, k ? "" : tb.arc, k ? "" : f2(tb.w_n_m * 1e6), k ? "" : f2(tb.c_input_f * 1e15),
                          k ? "" : f2(tb.c_gd_f * 1e15), f1(row.cl_f * 1e15),
                          f1(row.cl_eff_f * 1e15), f1(row.model_s * 1e12), f1(row.measured_s * 1e12),
                          fmt::format("{:+.1f}", row.err_pct), k ? "" : f1(tb.mux_eq0_s * 1e12), f1(row.ext_s * 1e12),
                          fmt::format("{:+.1f}", row.ext_err_pct)});
      }
    s += report::markdown_table(m) + "\n";
    report::Table w{{"cell", "arc", "worst |error| %", "extension alone: worst |error| %"},
                    {Align::left, Align::left, Align::right, Align::right},
                    {}};
    for (auto& tb : r.c2q) w.rows.push_back({tb.cell, tb.arc, f1(tb.worst_pct), f1(tb.ext_worst_pct)});
    s += report::markdown_table(w) + "\n";
    if (r.c2q_worst_pct)
      s += fmt::format("Worst CK->Q |error| (libcheck's c2q_model_worst_pct): {:.1f} %.\n\n", *r.c2q_worst_pct);
    if (r.dq_worst_pct) s += fmt::format("Worst D->Q |error|: {:.1f} %.\n\n", *r.dq_worst_pct);
  }
  return s;
}

}  // namespace

std::string liberty_report(const std::vector<CornerRun>& runs, const std::vector<std::string>& libs,
                           const std::string& command_line) {
  std::string s = "# Liberty libraries of the cell set\n\n" + report::provenance_line() + "\n\n";
  s += fmt::format("Written by `{}` (src/study/liberty_libraries.cpp, src/char/liberty_run.cpp). Every table value is an "
                   "ngspice measurement on the IHP SG13G2 kit; each cell is biased at the corner by "
                   "Sizer::library_bias (netlist sizes, tail bias solved for Iss, or for the swing on PMOS loads). Conventions, grids and criteria are in each library's "
                   "header.\n\n",
                   command_line);
  if (!runs.empty()) {
    const auto& o = runs.front().opt;
    auto list = [](const std::vector<double>& v, double k) {
      std::string t;
      for (double x : v) t += (t.empty() ? "" : ", ") + fmt::format("{:.4g}", x * k);
      return t;
    };
    s += fmt::format("Grids: transition {{{}}} ps x load {{{}}} fF per side; constraints clock {{{}}} ps x data {{{}}} "
                     "ps at {:.4g} fF.\n\n",
                     list(o.transitions_s, 1e12), list(o.loads_f, 1e15), list(o.constraint_clock_s, 1e12),
                     list(o.constraint_data_s, 1e12), o.constraint_load_f * 1e15);
  }
  report::Table sum{{"corner", "cells", "left out", "wall (s)", "jobs", "CK->Q model worst %", "D->Q model worst %",
                     "interpolation error median / worst % (delay arcs)", "setup/hold/mpw worst (ps)"},
                    {Align::left, Align::right, Align::right, Align::right, Align::right, Align::right, Align::right,
                     Align::right, Align::right},
                    {}};
  for (auto& r : runs) {
    int ok = 0, bad = 0;
    for (auto& c : r.cells) (c.error.empty() ? ok : bad)++;
    sum.rows.push_back({r.corner.name, std::to_string(ok), std::to_string(bad), fmt::format("{:.0f}", r.wall_s),
                        std::to_string(r.opt.jobs), r.c2q_worst_pct ? f1(*r.c2q_worst_pct) : "na",
                        r.dq_worst_pct ? f1(*r.dq_worst_pct) : "na",
                        [&] {
                          auto e = error_summary(r);
                          return e ? fmt::format("{:.2f} / {:.2f}", e->median_pct, e->worst_pct) : std::string("na");
                        }(),
                        [&] {
                          auto e = error_summary(r);
                          return e ? fmt::format("{:.2f}", e->constraint_worst_ps) : std::string("na");
                        }()});
  }
  s += report::markdown_table(sum) + "\n";
  for (size_t k = 0; k < runs.size(); ++k) s += corner_section(runs[k], libs.at(k));
  return s;
}

}  // namespace ebcml::chr
