#include "fit/cml_fit_report.h"

#include <cmath>
#include <filesystem>

#include <fmt/format.h>

#include "fit/cml_delay.h"
#include "fit/octc_delay.h"
#include "report/histogram.h"
#include "report/markdown.h"
#include "report/provenance.h"
#include "util/text.h"

namespace ebcml::fit {

namespace {

std::string num(double x, const char* f = "{:.4g}") { return std::isfinite(x) ? fmt::format(fmt::runtime(f), x) : "n/a"; }

std::string arc_section(const CmlArcFit& a) {
  std::string md = fmt::format("## {} ({} points: {} training, {} unseen)\n\n", to_string(a.arc), a.points.size(),
                               a.models[0].train.n, a.models[0].unseen.n);
  report::Table t{{"model", "fitted", "training (worst, median %)", "unseen (worst, median %)", "all points worst %"},
                  {},
                  {}};
  for (auto& m : a.models) {
    if (!m.available) {
      t.rows.push_back({m.name, "-", "n/a", "n/a", m.note});
      continue;
    }
    double all = 0;
    for (double e : m.err_pct) all = std::max(all, std::fabs(e));
    t.rows.push_back({m.name + (&m == &a.models[0] ? " (calculator)" : ""), m.fitted ? "yes" : "no",
                      m.fitted ? fmt::format("{:.2f}, {:.2f}", m.train.worst_pct, m.train.median_pct) : "-",
                      fmt::format("{:.2f}, {:.2f}", m.unseen.worst_pct, m.unseen.median_pct), num(all, "{:.2f}")});
  }
  md += report::markdown_table(t) + "\n";
  md += fmt::format("Coefficients of {} (eq. 4.9 on the training points): {}.\n\n", a.models[0].name, a.models[0].note);
  for (auto& m : a.models) {
    if (!m.available) continue;
    std::vector<double> un;
    for (size_t i = 0; i < m.err_pct.size(); ++i)
      if (!a.training[i]) un.push_back(m.err_pct[i]);
    double w = m.unseen.worst_pct;
    md += fmt::format("{}, unseen points (%):\n```\n{}```\n", m.name,
                      report::text_histogram(un, w > 50 ? 10.0 : w > 10 ? 2.0 : w > 5 ? 1.0 : 0.5));
  }
  return md + "\n";
}

std::string octc_k_table(const CmlFitResult& r) {
  // K of eq. (4) per junction at the middle of the grid, for the paper's +-150 mV and the cell's
  // own swing (+-Vswing/4 about each junction's threshold voltage).
  CmlCell cc;
  cc.q = r.q;
  const double iss = r.iss[r.iss.size() / 2], vsw = 0.5;
  const CmlBias b = cml_bias(cc, {iss, vsw, 0, 0});
  report::Table t{{"junction (paper's name)", "V0 (V)", "K at +-150 mV", "K at +-Vswing/4 = +-125 mV"}, {}, {}};
  auto row = [&](const char* name, const Junction& j, double v0) {
    t.rows.push_back({name, num(v0, "{:.3f}"), num(octc_k(j, v0, kOctcPaperSwingV), "{:.4f}"),
                      num(octc_k(j, v0, vsw / 4), "{:.4f}")});
  };
  row("B-E, switching (C_pi, C_pi3)", b.je, b.vbe_half);
  row("B-E, Q4 off (C_je4)", b.je, b.vbe_half - b.a);
  row("B-C lower (C_bcil, C_bcxl)", b.bci, -b.a / 2);
  row("B-C upper (C_bc3, C_bcx3, C_bc5, C_bcx5)", b.bci, 0.0);
  return fmt::format("K of eq. (4) at Iss = {} mA, Vswing = {} V (each node moves Vswing/2 peak to peak, so the "
                     "cell's own swing is +-Vswing/4 = +-{:.0f} mV about each junction's threshold voltage):\n\n",
                     num(iss * 1e3, "{:.3g}"), vsw, vsw / 4 * 1e3) +
         report::markdown_table(t) + "\n";
}

}  // namespace

std::string cml_fit_report_markdown(const CmlFitResult& r) {
  const auto& q = r.q;
  std::string md = fmt::format("# Delay fit: {} at {}\n\n", r.cell, r.corner);
  md += report::provenance_line() + "\n\n";
  md += fmt::format(
      "Written by `ebcml fit {} --corner {}` ({:.0f} s wall incl. sizing; cached points are not re-run). Every delay is "
      "an ngspice measurement: the 50 % differential crossing for a 1 ps input step, the mean of both output edges; "
      "CK -> Q on a clock edge with D steady, D -> Q with CK held high (transparent).\n\n",
      r.cell, r.corner, r.wall_s);
  md += fmt::format(
      "Models (src/fit/cml_delay.h, octc_delay.h): the book's simple and accurate bipolar latch models (§4.9: CK -> Q by "
      "eq. 4.18 with 4.24 and eq. 4.22 with 4.25; D -> Q by eq. 4.20 with 4.24 and eq. 4.8 with 4.25), the accurate "
      "ones fitted by the functional (4.9) on the training points; the open-circuit time-constant peer of "
      "Kakani-Dai-Jaeger (eq. 1a-3c, K of eq. 4), unfitted; the MOS form eq. (7.2) the project used before, fitted by "
      "least squares on the same training points. The accurate model is the calculator (bound: unseen worst <= {} %).\n\n",
      kBoundPct);
  md += fmt::format(
      "npn13G2 (Nx = 1) from `{}`, section `{}` of cornerHBT.lib, at {} C (VBIC temperature mapping): "
      "re = {} ohm, rbx + rbi = {} ohm, rcx + rci = {} ohm; cje = {} fF, pe = {} V, me = {}; cjc = {} fF, cjep = {} "
      "fF, pc = {} V, mc = {}; cjcp = {} fF, ps = {} V, ms = {}; cbeo = {} fF, cbco = {} fF; tf = {} ps; is = {} A, "
      "nf = {}; rth = {} K/W. Peak f_T {} GHz at I_C = {} mA (V_CB = 0, `ebcml npn`).\n\n",
      std::filesystem::path(q.model_file).filename().string(), q.corner_section, q.temp_c, num(q.re), num(q.rb()),
      num(q.rc()), num(q.cje * 1e15), num(q.pe), num(q.me), num(q.cjc * 1e15), num(q.cjep * 1e15), num(q.pc),
      num(q.mc), num(q.cjcp * 1e15), num(q.ps), num(q.ms), num(q.cbeo * 1e15), num(q.cbco * 1e15), num(q.tf * 1e12),
      num(q.is), num(q.nf), num(q.rth), num(r.peak_ft_hz * 1e-9, "{:.1f}"), num(r.peak_ic_a * 1e3, "{:.3f}"));
  std::vector<std::string> iss, cls;
  for (double x : r.iss) iss.push_back(num(x * 1e3, "{:.3g}"));
  for (double x : r.cls) cls.push_back(num(x * 1e15, "{:g}"));
  md += fmt::format("Grid: Iss {} mA (10 % ... 100 % of the peak-f_T current, log-spaced; training: the 1st, 3rd, ..., "
                    "9th, unseen: the others); Vswing {} V; CL {} fF.\n\n",
                    fmt::join(iss, ", "), fmt::join(r.swings, ", "), fmt::join(cls, ", "));
  if (r.not_holding.empty()) {
    md += "Hold check (fit/latch_hold.h): the cell holds its state at every grid (Iss, Vswing).\n\n";
  } else {
    md += "Hold check (fit/latch_hold.h): no latch at these grid points (Q did not keep its loaded state against the "
          "opposite D in hold), so they have no CK -> Q delay and are left out of both arcs:\n\n";
    for (auto& h : r.not_holding)
      md += fmt::format("- Iss {} mA, Vswing {} V: Q {} V after loading, {} V at the end of the hold\n",
                        num(h.target.iss_a * 1e3, "{:.3g}"), num(h.target.vswing_v, "{:g}"), num(h.v_loaded_v, "{:.3f}"),
                        num(h.v_end_v, "{:.3f}"));
    md += "\n";
  }
  md += arc_section(r.ckq) + arc_section(r.dq);
  md += "## The OCTC peer: readings and K\n\n";
  md += "Eq. (3a) of the paper sums tau_pi, tau_bcil, tau_bc1 and tau_csl, but eq. (1a)-(1d) define no tau_bc1. The "
        "only lower-transistor time constant (3a) would otherwise leave out is tau_bcxl of eq. (1b), so tau_bc1 is read "
        "as tau_bcxl. C_bc3, C_bc5 of (2b)/(2d) are read as the intrinsic B-C parts (beside C_bcx3, C_bcx5 of (2c)/(2e)), "
        "r_mu of (1b)-(1d) as r_pi of the upper transistor (the book's eq. 4.19), and R_c beside r_bu as the resistance "
        "driving the data inputs (0: ideal sources). The paper gives no D -> Q form.\n\n";
  md += octc_k_table(r);
  // What the peer leaves out, at the grid's slowest unloaded point: the latch's own Miller load.
  const DelayPoint* slow = nullptr;
  for (auto& p : r.ckq.points)
    if (p.at.cl_f == 0 && p.at.vswing_v == 0.5 && (!slow || p.at.iss_a < slow->at.iss_a)) slow = &p;
  md += "\nK hardly moves with the swing (+-150 mV or the cell's own): the B-C and C-S junctions sit far from their "
        "built-in potentials, and the B-E junction is past fc*pe where the kit's linear continuation makes C nearly "
        "flat.";
  if (slow) {
    CmlCell cc;
    cc.q = r.q;
    const CmlPoint p = cml_point(*slow);
    const double miller = cml_miller_load_f(cc, p), rc = p.vswing_v / (2 * p.iss_a);
    md += fmt::format(
        " What the peer leaves out is the latch's own load: the cross-coupled pair's Miller input capacitance "
        "C_bcx5,6 (1 + g_m R_C) of the book's eq. (4.24), {} fF at Iss = {} mA, Vswing 0.5 V, i.e. 0.69 R_C C = {} ps "
        "of the {} ps measured CK -> Q at CL = 0 ((2d)/(2e) count Q5's B-C once, without the gain).",
        num(miller * 1e15, "{:.2f}"), num(p.iss_a * 1e3, "{:.3g}"), num(0.69 * rc * miller * 1e12, "{:.2f}"),
        num(slow->tau_s * 1e12, "{:.2f}"));
  }
  md += "\n";
  return md;
}

void write_cml_fit_csv(const CmlFitResult& r, const std::string& path) {
  std::string out = "arc,iss_a,vswing_v,cl_f,load_w_m,tau_s,training";
  for (auto& m : r.ckq.models) out += ",err_pct_" + m.name;
  out += "\n";
  for (const CmlArcFit* a : {&r.ckq, &r.dq})
    for (size_t i = 0; i < a->points.size(); ++i) {
      const auto& p = a->points[i];
      out += fmt::format("{},{},{},{},{},{},{}", to_string(a->arc), p.at.iss_a, p.at.vswing_v, p.at.cl_f,
                         cml_point(p).load_w_m, p.tau_s, a->training[i] ? 1 : 0);
      for (auto& m : a->models) out += std::isfinite(m.err_pct[i]) ? fmt::format(",{:.3f}", m.err_pct[i]) : ",";
      out += "\n";
    }
  write_file_atomic(path, out);
}

std::string write_cml_fit_report(const CmlFitResult& r, const std::string& dir) {
  std::filesystem::create_directories(dir);
  std::string path = dir + "/" + r.cell + ".md";
  write_file_atomic(path, cml_fit_report_markdown(r));
  return path;
}

}  // namespace ebcml::fit
