#include "fit/cml_latch_fit.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <functional>
#include <limits>

#include <fmt/format.h>

#include "fit/latch_hold.h"
#include "fit/octc_delay.h"
#include "sizing/npn_ft.h"
#include "spice/pool.h"
#include "util/error.h"

namespace ebcml::fit {

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

double err(double model_s, double meas_s) { return 100.0 * (model_s - meas_s) / meas_s; }

// Errors of one model over the arc's points, split into training and unseen.
CmlModelResult judge(const std::string& name, bool fitted, const CmlArcFit& a,
                     const std::function<double(const DelayPoint&)>& model) {
  CmlModelResult m;
  m.name = name;
  m.fitted = fitted;
  std::vector<double> tr, un;
  for (size_t i = 0; i < a.points.size(); ++i) {
    double e = err(model(a.points[i]), a.points[i].tau_s);
    m.err_pct.push_back(e);
    (a.training[i] ? tr : un).push_back(e);
  }
  m.train = summarize_errors(tr);
  m.unseen = summarize_errors(un);
  return m;
}

void fit_arc(CmlArcFit& a, const CmlCell& cc) {
  std::vector<CmlSample> train;
  std::vector<DelaySample> train72;
  for (size_t i = 0; i < a.points.size(); ++i) {
    if (!a.training[i]) continue;
    const auto& p = a.points[i];
    train.push_back({cml_point(p), p.tau_s});
    train72.push_back({p.at.iss_a, p.at.vswing_v, p.at.cl_f, 0.0, p.tau_s});
  }
  const bool ckq = a.arc == CmlArc::ck_q;
  a.accurate = fit_cml_accurate(cc, a.arc, train);
  const CmlAccurate acc = a.accurate;
  auto m = judge(ckq ? "book (4.22)+(4.25)" : "book (4.8)+(4.25)", true, a,
                 [&](const DelayPoint& p) { return acc.tau_s(cc, cml_point(p)); });
  {
    bool has_load_w = false;
    for (auto& p : a.points) has_load_w |= cml_point(p).load_w_m > 0;
    auto co = acc.coefficients();
    auto nm = CmlAccurate::names(a.arc);
    std::string s;
    for (size_t j = 0; j < kCmlCoeffs; ++j) {
      if (nm[j][0] == 'c' && !has_load_w) continue;  // no PMOS load: c_W is not determined
      std::string v = nm[j][0] == 'C' ? fmt::format("{:.4g} fF", co[j] * 1e15)
                      : nm[j][0] == 'c' ? fmt::format("{:.4g} fF/um", co[j] * 1e9)
                                        : fmt::format("{:.4g}", co[j]);
      s += fmt::format("{}{} = {}", s.empty() ? "" : ", ", nm[j], v);
    }
    m.note = s;
  }
  a.models.push_back(m);
  a.models.push_back(judge(ckq ? "book simple (4.18)+(4.24)" : "book simple (4.20)+(4.24)", false, a,
                           [&](const DelayPoint& p) { return cml_simple_tau_s(cc, a.arc, cml_point(p)); }));
  if (ckq) {
    a.models.push_back(judge("OCTC +-150 mV", false, a,
                             [&](const DelayPoint& p) { return octc_tau_s(cc, cml_point(p), kOctcPaperSwingV); }));
    a.models.push_back(judge("OCTC at the cell's swing", false, a, [&](const DelayPoint& p) {
      return octc_tau_s(cc, cml_point(p), p.vswing_meas_v / 4.0);
    }));
  } else {
    CmlModelResult o;
    o.name = "OCTC";
    o.available = false;
    o.note = "the paper gives CK -> Q only (data inputs held, step on the clock pair, §2)";
    o.err_pct.assign(a.points.size(), kNaN);
    a.models.push_back(o);
  }
  for (bool per : {false, true}) {
    Form f;
    f.per_swing = per;
    try {
      DelayModel d = fit_delay(f, train72);
      auto r = judge(f.name(), true, a, [&](const DelayPoint& p) {
        return d.tau({p.at.iss_a, p.at.vswing_v, p.at.cl_f, 0.0, 0.0});
      });
      a.models.push_back(r);
    } catch (const Error& e) {
      CmlModelResult o;
      o.name = f.name();
      o.available = false;
      o.note = e.what();
      o.err_pct.assign(a.points.size(), kNaN);
      a.models.push_back(o);
    }
  }
}

}  // namespace

const CmlModelResult* CmlArcFit::find(const std::string& prefix) const {
  for (auto& m : models)
    if (m.name.rfind(prefix, 0) == 0) return &m;
  return nullptr;
}

CmlPoint cml_point(const DelayPoint& p) {
  double w = 0;
  if (p.params.count("w_p")) w = p.params.at("w_p") * (p.params.count("ng_p") ? p.params.at("ng_p") : 1.0);
  return {p.at.iss_a, p.at.vswing_v, p.at.cl_f, w};
}

CmlCell cml_cell(const kit::NpnParams& q, const kit::Corner& corner) {
  CmlCell c;
  c.q = q;
  c.vcc_v = corner.vcc_v;
  c.r_src_ohm = 0;  // the testbench drives D from ideal sources (cells/testbench.h)
  return c;
}

CmlFitResult fit_cml_latch(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell) {
  if (!cell.bipolar()) throw Error(1803, fmt::format("{}: {} is not an npn13G2 CML cell", cell.netlist, cell.name));
  auto t0 = std::chrono::steady_clock::now();
  CmlFitResult r;
  r.cell = cell.name;
  r.corner = corner.name;
  r.q = kit::read_npn_params(eng.kit(), corner);
  const auto ft = sizing::measure_npn_ft(eng, corner);
  r.peak_ic_a = ft.peak_ic_a;
  r.peak_ft_hz = ft.peak_ft_hz;
  for (int k = 0; k < kCmlIssPoints; ++k)
    r.iss.push_back(r.peak_ic_a * kCmlIssLoFrac *
                    std::pow(kCmlIssHiFrac / kCmlIssLoFrac, static_cast<double>(k) / (kCmlIssPoints - 1)));
  r.swings = kCmlSwingsV;
  r.cls = kCmlLoadsF;
  // A point where the cell does not hold its state in hold is no latch there and has no CK -> Q
  // delay to fit: it is listed in the report, not measured (fit/latch_hold.h).
  std::vector<sizing::Target> targets;
  for (double v : r.swings)
    for (double iss : r.iss) targets.push_back({iss, v, cell.family.av});
  std::vector<bool> holds;
  for (auto& h : check_latch_hold(eng, corner, cell, targets)) {
    holds.push_back(h.holds);
    if (!h.holds) r.not_holding.push_back(h);
  }
  std::vector<GridPoint> grid;
  std::vector<bool> training;
  size_t t = 0;
  for (double v : r.swings)
    for (int k = 0; k < kCmlIssPoints; ++k, ++t)
      for (double cl : r.cls) {
        if (!holds[t]) continue;
        grid.push_back({r.iss[static_cast<size_t>(k)], v, cl});
        training.push_back(k % 2 == 0);
      }
  r.ckq.arc = CmlArc::ck_q;
  r.dq.arc = CmlArc::d_q;
  // Both arcs in parallel sessions (each sizes the same points; the sizing is cached).
  std::vector<std::function<void()>> jobs = {
      [&] { r.ckq.points = measure_delays(eng, corner, cell, grid, cell.family.av); },
      [&] {
        DelayOptions o;
        o.arc = DelayArc{cell.data, {{cell.clock, 1}}, false};
        r.dq.points = measure_delays(eng, corner, cell, grid, cell.family.av, o);
      }};
  auto rep = spice::run_pool(jobs, 2, "fit " + cell.name);
  if (!rep.errors.empty()) throw Error::passed(rep.errors.front());
  const CmlCell cc = cml_cell(r.q, corner);
  for (CmlArcFit* a : {&r.ckq, &r.dq}) {
    a->training = training;
    fit_arc(*a, cc);
  }
  r.meets_bound =
      within_fit_bound(r.ckq.models[0].unseen.worst_pct) && within_fit_bound(r.dq.models[0].unseen.worst_pct);
  r.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return r;
}

std::string cml_result_line(const CmlFitResult& r) {
  auto worst = [&](const std::string& prefix) {
    double w = 0;
    for (const CmlArcFit* a : {&r.ckq, &r.dq}) {
      const auto* m = a->find(prefix);
      if (m && m->available) w = std::max(w, m->unseen.worst_pct);
    }
    return w;
  };
  const auto& c = r.ckq.models[0].unseen;
  const auto& d = r.dq.models[0].unseen;
  std::vector<double> all = c.errors_pct;
  all.insert(all.end(), d.errors_pct.begin(), d.errors_pct.end());
  const auto both = summarize_errors(all);
  return fmt::format(
      "RESULT cell={} model=book4.22+4.25/4.8+4.25 m_worst_pct={:.2f} m_median_pct={:.2f} m_n={} ckq_worst_pct={:.2f} "
      "dq_worst_pct={:.2f} eq72_worst_pct={:.2f} octc_worst_pct={:.2f} simple_worst_pct={:.2f} not_holding={}",
      r.cell, both.worst_pct, both.median_pct, both.n, c.worst_pct, d.worst_pct, worst("eq7.2-per-swing"),
      worst("OCTC +-150"), worst("book simple"), r.not_holding.size());
}

}  // namespace ebcml::fit
