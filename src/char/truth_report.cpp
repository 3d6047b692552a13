#include "char/truth_report.h"

#include <algorithm>

#include <fmt/format.h>

#include "defaults.h"
#include "report/markdown.h"

namespace ebcml::chr {

namespace {

using report::Align;

bool is_delay(const ArcTruth& t) {
  return t.arc.find("combinational") != std::string::npos || t.arc.find("rising_edge") != std::string::npos;
}

}  // namespace

std::optional<ErrorSummary> error_summary(const CornerRun& r) {
  ErrorSummary s;
  std::vector<double> pct;
  for (auto& cr : r.cells) {
    if (!cr.error.empty()) continue;
    for (auto& t : cr.result.truth) {
      if (!t.error || t.error->bound.points == 0) continue;
      if (is_delay(t) && t.error->bound.worst_pct) {
        pct.push_back(*t.error->bound.worst_pct);
        if (*t.error->bound.worst_pct >= s.worst_pct) {
          s.worst_pct = *t.error->bound.worst_pct;
          s.worst_arc = cr.cell->name + " " + t.arc;
        }
      } else if (!is_delay(t)) {
        s.constraint_worst_ps = std::max(s.constraint_worst_ps, t.error->bound.worst_abs_s * 1e12);
      }
    }
  }
  if (pct.empty()) return std::nullopt;
  std::sort(pct.begin(), pct.end());
  const size_t n = pct.size();
  s.median_pct = n % 2 ? pct[n / 2] : 0.5 * (pct[n / 2 - 1] + pct[n / 2]);
  s.arcs = static_cast<int>(n);
  return s;
}

std::string truth_section(const CornerRun& r) {
  std::string s;
  // 1. Error bound and re-measurement per arc.
  report::Table t{{"cell", "arc", "off-grid points", "worst |interp − ngspice| (ps)", "worst %", "worst at",
                   "repeatability (ps)", "re-measured: steps reproduced / fixed", "constraint points off surface / reproduced"},
                  {Align::left, Align::left, Align::right, Align::right, Align::right, Align::left, Align::right,
                   Align::right, Align::right},
                  {}};
  for (auto& cr : r.cells) {
    if (!cr.error.empty()) continue;
    bool first = true;
    for (auto& a : cr.result.truth) {
      const bool eb = a.error && a.error->bound.points > 0;
      // Where the worst is: by % for a delay arc, by ps otherwise.
      std::string at = "-";
      if (eb) {
        const ErrorSample* w = nullptr;
        for (auto& e : a.error->samples) {
          const double k = is_delay(a) ? e.pct : std::abs(e.interp - e.direct);
          if (!w || k > (is_delay(a) ? w->pct : std::abs(w->interp - w->direct))) w = &e;
        }
        if (w)
          at = is_delay(a) ? fmt::format("{} {:.4g} ps, {:.4g} fF ({:.1f} vs {:.1f} ps)", w->table, w->x1 * 1e12,
                                         w->x2 * 1e15, w->interp * 1e12, w->direct * 1e12)
                           : fmt::format("{} {:.4g} / {:.4g} ps ({:.1f} vs {:.1f} ps)", w->table, w->x1 * 1e12,
                                         w->x2 * 1e12, w->interp * 1e12, w->direct * 1e12);
      }
      t.rows.push_back(
          {first ? cr.cell->name : "", a.arc, eb ? std::to_string(a.error->bound.points) : "-",
           eb ? fmt::format("{:.2f}", a.error->bound.worst_abs_s * 1e12) : "-",
           eb && a.error->bound.worst_pct ? fmt::format("{:.2f}", *a.error->bound.worst_pct) : "-", at,
           eb ? fmt::format("{:.3f}", a.error->bound.repeat_s * 1e12) : "-",
           is_delay(a) ? fmt::format("{} / {} of {}", a.reproduced_steps, a.fixed_steps, a.steps) : "-",
           is_delay(a) ? "-" : fmt::format("{} / {}", a.off_surface, a.reproduced_points)});
      first = false;
    }
  }
  if (!t.rows.empty()) {
    s += "### Error bound per arc\n\n"
         "Direct ngspice at the midpoints between neighbouring index values against the table's bilinear "
         "interpolation there (what OpenSTA reads between grid points), worst over the group's tables "
         "(char/arc_error_bound.h); written on each timing group as `ebcml_interp_error_ps`, "
         "`ebcml_interp_error_pct` and `ebcml_repeatability_ps` (the first four points again at half the time "
         "step). % is relative to the ngspice value, or to the table's intrinsic value (smallest transition and "
         "load) where the value is smaller (a delay that crosses zero at a slow clock has no relative error of "
         "its own); setup, hold and pulse width are judged in ps. Re-measured: the non-monotonic steps in input "
         "transition found in the first tables, reproduced at half (then a quarter, ... down to 1/32 of) the time step "
         "and listed in `ebcml_remeasured`, or gone at the finer step (numerical: the finer values kept); "
         "constraint points off the smooth surface by more than the stated accuracy, re-run with half the step "
         "and half the bisection resolution.\n\n" +
         report::markdown_table(t) + "\n";
    if (auto e = error_summary(r))
      s += fmt::format("Delay arcs: median of the worst % per arc {:.2f} %, worst {:.2f} % ({}), over {} arcs; "
                       "setup/hold/pulse width worst {:.2f} ps.\n\n",
                       e->median_pct, e->worst_pct, e->worst_arc, e->arcs, e->constraint_worst_ps);
  }
  // 2. Minimum pulse width.
  report::Table p{{"cell", "pulse", "clock transitions (ps)", "min pulse width (ps)"},
                  {Align::left, Align::left, Align::left, Align::left},
                  {}};
  for (auto& cr : r.cells) {
    if (!cr.error.empty()) continue;
    for (auto& pw : cr.result.pulse_width) {
      std::string xs, ws;
      for (size_t k = 0; k < pw.pushout.index_1.size(); ++k) {
        xs += (k ? ", " : "") + fmt::format("{:.4g}", pw.pushout.index_1[k] * 1e12);
        ws += (k ? ", " : "") + fmt::format("{:.1f}", pw.pushout.values[0][k] * 1e12);
      }
      p.rows.push_back({cr.cell->name, pw.data_rise ? "high" : "low", xs, ws});
    }
  }
  if (!p.rows.empty())
    s += "### Minimum pulse width\n\nBisection on the clock pulse width (50 % to 50 %) with the constraints' 10 % "
         "criterion (char/pulse_width.h): a flip-flop's narrowest pulse that still moves the output to new data and "
         "keeps it; a latch's high pulse is the phase width of a two-phase chain of the latch itself (char/latch_chain.h: "
         "every stage's CK->Q within 1.1 x its own at a wide phase; the single latch's pulse where the chain races or "
         "10 % of its CK->Q is below the stated accuracy, the npn13G2 latches). The narrowest pulse considered is the "
         "one whose ramps just meet (tck/0.6), so the width has a kink where the ramp takes over: the midpoint there "
         "carries the interpolation error of the latches' rows. Written as the clock pin's min_pulse_width group "
         "(rise_constraint = high, fall_constraint = low).\n\n" +
         report::markdown_table(p) + "\n";
  // 3. Static power per state and internal energy.
  report::Table l{{"cell", "states", "leakage mean (µW)", "min .. max (µW)", "stored 0/1 spread (µW)",
                   "Vsup x tail currents (µW)", "internal energy at the grid's [0][0] (fJ)"},
                  {Align::left, Align::right, Align::right, Align::right, Align::right, Align::right, Align::right},
                  {}};
  for (auto& cr : r.cells) {
    if (!cr.error.empty() || !cr.result.leakage) continue;
    const auto& lk = *cr.result.leakage;
    double lo = 1e9, hi = -1e9;
    for (auto& st : lk.states) lo = std::min(lo, st.power_w), hi = std::max(hi, st.power_w);
    std::string e0;
    for (auto& pin : cr.result.cell.pins)
      for (auto& ip : pin.internal_power)
        if (ip.rise_power && e0.empty())
          e0 = fmt::format("{:.2f} / {:.2f}", ip.rise_power->values[0][0] * 1e15, ip.fall_power->values[0][0] * 1e15);
    l.rows.push_back({cr.cell->name, std::to_string(lk.states.size()), fmt::format("{:.2f}", lk.mean_w * 1e6),
                      fmt::format("{:.2f} .. {:.2f}", lo * 1e6, hi * 1e6), fmt::format("{:.3f}", lk.spread_w * 1e6),
                      fmt::format("{:.2f}", cr.static_power_w * 1e6), e0.empty() ? "-" : e0});
  }
  if (!l.rows.empty())
    s += "### Static power per state and internal energy\n\n`leakage_power` per input state (char/leakage_states.h: "
         "the supply power averaged once settled; a sequential cell's stored value measured both ways, the mean "
         "written); `cell_leakage_power` is their mean. Beside it the tail currents the bias run measured x the "
         "supply. internal_power (char/internal_power.h) = the supply energy of an output edge above the static "
         "power minus the 1/2 CL V^2 OpenSTA adds as switching power: a current-mode edge draws almost no net "
         "charge (rise / fall at the smallest transition and no load shown).\n\n" +
         report::markdown_table(l) + "\n";
  return s;
}

}  // namespace ebcml::chr
