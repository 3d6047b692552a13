#include "divider/divider_run.h"

#include <algorithm>
#include <chrono>

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::divider {

std::string DividerRun::result_line() const {
  return fmt::format("RESULT corner={} variant={} path_err_pct={:.2f} fmax_err_pct={:.2f} fmax_spice_ghz={:.4f} "
                     "fmax_handoff_err_pct={:.2f} power_err_pct={:.2f}",
                     corner, variant, path_err_pct, fmax_err_pct, spice.fmax_hz() * 1e-9, fmax_handoff_err_pct,
                     power_err_pct);
}

double power_error_pct(double sta_total_w, double spice_avg_w) { return 100.0 * (sta_total_w / spice_avg_w - 1.0); }

DividerRun run_divider(spice::Engine& eng, const kit::Corner& corner, const cells::Catalog& cat,
                       const std::string& variant, const DividerOptions& o) {
  if (variant != "p" && variant != "r") throw Error(3209, fmt::format("divider: variant '{}' is neither p nor r", variant));
  auto t0 = std::chrono::steady_clock::now();
  const int runs0 = eng.runs();
  DividerRun r;
  r.corner = corner.name;
  r.variant = variant;
  r.cell = "scl_dlatch_" + variant;
  const cells::Cell& cell = cat.cell(r.cell);
  const std::string work = fmt::format("{}/{}_{}", o.work_dir, corner.name, r.cell);
  r.libs = divider_libraries(eng, corner, cat, cell, o.lib_dir, work, o.jobs);

  DividerNetlist d = spec_divider(cell.name, o.timing(), corner.name);
  r.wires = d.wires;
  DividerSetup s;
  s.corner = corner;
  s.cell = &cell;
  s.bias = r.libs.bias;
  s.tck_s = o.timing().divider.clock_transition_s;
  r.handoff = measure_handoff(eng, d, s, o.jobs);
  r.sta = run_sta_divider(d, {r.libs.latch_lib, r.libs.swap_lib}, r.handoff, o.timing(), 0.0, work + "/sta");

  if (!r.libs.latch_lib_engine.empty())
    r.sta_engine = run_sta_divider(d, {r.libs.latch_lib_engine, r.libs.swap_lib_engine}, r.handoff, o.timing(), r.sta.tpath_s,
                                   work + "/sta_engine");
  // Bracket for ngspice from the OpenSTA readings, wide enough for any of them to be far off.
  const double t_hi = 2.0 * std::max({r.sta.tmin_handoff_s, r.sta.tmin_borrow_s, r.sta.tmin_borrow_pw_s});
  const double t_lo = 0.5 * std::min({r.sta.tmin_handoff_s, r.sta.tmin_borrow_s, r.sta.tmin_borrow_pw_s});
  r.spice = spice_fmax(eng, d, s, t_hi, t_lo, o.check);
  r.spice_path = spice_path(eng, d, s, r.sta.path.ends, r.sta.tpath_s);
  r.spice_power_w = spice_power_w(eng, d, s, r.sta.tpath_s);
  r.power_err_pct = power_error_pct(r.sta.power.total_w, r.spice_power_w);

  r.path_err_pct = 100.0 * (r.sta.path.delay_s() / r.spice_path.delay_s - 1.0);
  auto fmax_err = [&](double tmin_s) { return 100.0 * ((1.0 / tmin_s) / r.spice.fmax_hz() - 1.0); };
  r.fmax_err_pct = fmax_err(r.sta.tmin_borrow_pw_s);
  r.fmax_borrow_err_pct = fmax_err(r.sta.tmin_borrow_s);
  r.fmax_handoff_err_pct = fmax_err(r.sta.tmin_handoff_s);
  r.fmax_margin_err_pct = fmax_err(r.sta.tmin_margin_s);
  if (!r.libs.latch_lib_engine.empty()) {
    // The ring's latch-to-latch paths differ by about 1 ps: with the other D capacitance OpenSTA may pick
    // another pair as the worst; ngspice then measures that pair's path in its own run.
    double spice_engine_s = r.spice_path.delay_s;
    if (r.sta_engine.path.ends.start_inst != r.sta.path.ends.start_inst ||
        r.sta_engine.path.ends.end_inst != r.sta.path.ends.end_inst)
      spice_engine_s = spice_path(eng, d, s, r.sta_engine.path.ends, r.sta.tpath_s).delay_s;
    r.path_engine_err_pct = 100.0 * (r.sta_engine.path.delay_s() / spice_engine_s - 1.0);
    r.fmax_engine_err_pct = fmax_err(r.sta_engine.tmin_borrow_pw_s);
  }
  r.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  r.ngspice_runs = eng.runs() - runs0;
  return r;
}

}  // namespace ebcml::divider
