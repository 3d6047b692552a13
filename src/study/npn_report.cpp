#include "study/npn_report.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "fit/npn_check.h"
#include "kit/npn_params.h"
#include "report/markdown.h"
#include "report/provenance.h"
#include "sizing/npn_ft.h"
#include "spice/pool.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::study {

namespace {

// The model file's own statement of its range: "ic: <(0.003*Nx) A" (Nx = 1 here); the f_T sweep
// goes past it to find the fall beyond the peak, the capacitance check stays inside.
constexpr double kIcValidA = 3e-3;

std::string g(double x, const char* f = "{:.4g}") { return fmt::format(fmt::runtime(f), x); }

struct CornerNpn {
  kit::NpnParams q;
  sizing::NpnFt ft0, ft1;  // V_CB = 0 and 0.5 V
  std::vector<fit::NpnCheckRow> rows;
  double cap_worst_pct = 0;
};

}  // namespace

void npn_report(Context& ctx, const NpnOptions& o) {
  std::vector<CornerNpn> res(o.corners.size());
  std::vector<std::function<void()>> jobs;
  for (size_t k = 0; k < o.corners.size(); ++k)
    jobs.push_back([&, k] {
      const auto& c = ctx.corner(o.corners[k]);
      auto& r = res[k];
      r.q = kit::read_npn_params(ctx.kit, c);
      r.ft0 = sizing::measure_npn_ft(*ctx.engine, c, 0.0);
      r.ft1 = sizing::measure_npn_ft(*ctx.engine, c, 0.5);  // V_CE ~ 1.4 V, inside vce_max = 1.6 V
      auto card_at = [&](double t) {
        return kit::read_npn_params(ctx.kit.models_dir() + "/cornerHBT.lib", c.hbt, t, 1.0);
      };
      r.rows = fit::check_npn(r.q, r.ft0, card_at);
      auto more = fit::check_npn(r.q, r.ft1, card_at);
      r.rows.insert(r.rows.end(), more.begin(), more.end());
      for (auto& row : r.rows)
        if (row.ic_a <= kIcValidA) r.cap_worst_pct = std::max(r.cap_worst_pct, row.depletion_worst_pct());
    });
  auto rep = spice::run_pool(jobs, ctx.jobs, "npn");
  if (!rep.errors.empty()) throw Error::passed(rep.errors.front());

  std::string md = "# npn13G2 (Nx = 1): parameters from the kit, f_T in ngspice\n\n" + report::provenance_line() +
                   "\n\nWritten by `ebcml npn`. "
                   "Parameters: the VBIC card of subckt npn13G2 in the model file the corner's cornerHBT.lib "
                   "section includes, every expression evaluated for Nx = 1 and the corner (its vbic_* "
                   "multipliers) and mapped to the corner's temperature as VBIC does (src/kit/npn_params.h). "
                   "f_T = 20 GHz x |h21| (collector AC-shorted, emitter fed by a DC current; decks/npn_ft.sp).\n\n";
  report::Table pt{{"corner", "section", "T (C)", "re", "rbx+rbi", "rcx+rci", "cje (fF)", "pe", "me", "cjc (fF)",
                    "cjep (fF)", "pc", "mc", "cjcp (fF)", "tf (ps)", "is (A)", "nf", "rth (K/W)", "peak f_T (GHz)",
                    "at I_C (mA)"},
                   {},
                   {}};
  for (size_t k = 0; k < res.size(); ++k) {
    const auto& q = res[k].q;
    pt.rows.push_back({o.corners[k], q.corner_section, g(q.temp_c, "{:g}"), g(q.re), g(q.rb()), g(q.rc()),
                       g(q.cje * 1e15), g(q.pe), g(q.me), g(q.cjc * 1e15), g(q.cjep * 1e15), g(q.pc), g(q.mc),
                       g(q.cjcp * 1e15), g(q.tf * 1e12), g(q.is), g(q.nf), g(q.rth), g(res[k].ft0.peak_ft_hz * 1e-9, "{:.1f}"),
                       g(res[k].ft0.peak_ic_a * 1e3, "{:.3f}")});
  }
  md += "## Parameters (resistances in ohm) and peak f_T (V_CB = 0)\n\n" + report::markdown_table(pt) + "\n";
  md += "## f_T(I_C)\n\n";
  report::Table ft{{"I_C (mA)"}, {}, {}};
  for (auto& c : o.corners) {
    ft.header.push_back(c + " V_CB=0 (GHz)");
    ft.header.push_back(c + " V_CB=0.5 V (GHz)");
  }
  for (size_t i = 0; i < res[0].ft0.points.size(); i += 2) {
    std::vector<std::string> row = {g(res[0].ft0.points[i].ie_a * 1e3, "{:.3g}") + " (I_E)"};
    for (auto& r : res) {
      row.push_back(g(r.ft0.points[i].ft_hz * 1e-9, "{:.1f}"));
      row.push_back(g(r.ft1.points[i].ft_hz * 1e-9, "{:.1f}"));
    }
    ft.rows.push_back(row);
  }
  md += report::markdown_table(ft) + "\n";
  md += "## The card against VBIC's small-signal op\n\nDepletion capacitances by eq. (1.9) from the card at VBIC's "
        "junction voltages, against VBIC's own op values (error %); B-E: cje by eq. (1.9) plus tf g_m (eq. 1.28) "
        "against VBIC's cbe; f_T against the hybrid-pi estimate with the card's tf, and the transit time the "
        "measured f_T implies (tau_ec = 1/(2 pi f_T) - (C_be,j + C_bc)/g_m - (r_e + r_c) C_bc).\n\n";
  report::Table ct{{"corner", "V_CB (V)", "I_C (mA)", "T_dev (C)", "cbc card/VBIC (fF)", "cbep card/VBIC (fF)",
                    "cbcp card/VBIC (fF)", "worst %", "cbe card/VBIC (fF)", "f_T meas/estimate (GHz)", "tau_ec (ps)"},
                   {},
                   {}};
  for (size_t k = 0; k < res.size(); ++k)
    for (size_t i = 0; i < res[k].rows.size(); i += 4) {
      const auto& r = res[k].rows[i];
      auto pair = [](double a, double b) { return fmt::format("{:.3f} / {:.3f}", a * 1e15, b * 1e15); };
      ct.rows.push_back({o.corners[k], g(r.vcb_v, "{:g}"), g(r.ic_a * 1e3, "{:.3g}"), g(r.temp_dev_c, "{:.1f}"), pair(r.cbc_card_f, r.cbc_vbic_f),
                         pair(r.cbep_card_f, r.cbep_vbic_f), pair(r.cbcp_card_f, r.cbcp_vbic_f),
                         g(r.depletion_worst_pct(), "{:.2f}"), pair(r.cbe_card_f, r.cbe_vbic_f),
                         fmt::format("{:.1f} / {:.1f}", r.ft_hz * 1e-9, r.ft_estimate_hz * 1e-9),
                         g(r.tau_ec_s * 1e12, "{:.3f}")});
    }
  md += report::markdown_table(ct) + "\n";
  std::string notes;
  for (size_t k = 0; k < res.size(); ++k)
    notes += fmt::format("{}{}: depletion worst {:.2f} %", notes.empty() ? "" : "; ", o.corners[k],
                         res[k].cap_worst_pct);
  md += "Every bias of both sweeps up to the card's valid I_C < 3 mA checked (the table shows every fourth): " +
        notes + ".\n";
  write_file_atomic(o.report, md);
  fmt::print("{}", md);
  fmt::print("report {}\n", o.report);
  fmt::print("RESULT npn corner={} peak_ic_ma={:.3f} peak_ft_ghz={:.1f} cap_worst_pct={:.2f}\n", o.corners[0],
             res[0].ft0.peak_ic_a * 1e3, res[0].ft0.peak_ft_hz * 1e-9, res[0].cap_worst_pct);
}

}  // namespace ebcml::study
