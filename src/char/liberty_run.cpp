#include "char/liberty_run.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <functional>

#include <fmt/format.h>

#include "char/catalog_spec.h"
#include "char/cell_area.h"
#include "char/constraint.h"
#include "char/negative_delay.h"
#include "char/sweep_retry.h"
#include "fit/fit_run.h"
#include "spice/pool.h"
#include "util/error.h"

namespace ebcml::chr {

namespace {

double seconds_since(std::chrono::steady_clock::time_point t0) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
}

void run_jobs(const std::vector<std::function<void()>>& jobs, int workers, const std::string& label) {
  auto rep = spice::run_pool(jobs, workers, label);
  if (!rep.errors.empty())
    throw Error::passed(rep.errors.size() == 1 ? rep.errors.front()
                                       : fmt::format("{} (and {} more failures)", rep.errors.front(), rep.errors.size() - 1));
}

const liberty::TimingArc* find_arc(const liberty::Cell& c, const std::string& out, const std::string& related,
                                   const std::string& type) {
  for (auto& p : c.pins)
    if (p.name == out)
      for (auto& a : p.timing)
        if (a.related_pin == related && a.timing_type == type) return &a;
  return nullptr;
}

// The scl_mux2 of the same load variant: the book's latch is "the MUX/XOR gate equally designed".
std::string mux_for(const cells::Cell& c) { return c.load == "pmos" ? "scl_mux2_p" : "scl_mux2_r"; }

bool has_model(const cells::Cell& c) { return c.kind == "scl_dlatch" || c.kind == "scl_dff"; }

// The MUX equally designed to a latch (char/latch_c2q_model.h): scl_mux2 of its load variant, sized
// with the latch's finger width.
cells::Cell mux_like(const cells::Catalog& cat, const cells::Cell& latch) {
  cells::Cell m = cat.cell(mux_for(latch));
  m.finger_w_m = latch_finger_w_m(latch);
  return m;
}
std::string mux_key(const cells::Cell& mux) { return fmt::format("{} ({:.3f} um fingers)", mux.name, mux.finger_w_m * 1e6); }

// Half the time step on one latch's constraints at the middle of the constraint grid: the change is
// the time-discretisation part of the constraint error (the bracket width is the other part).
StepCheck step_check(spice::Engine& eng, const CellRun& cr, const cells::CellSpec& spec, const CharOptions& base) {
  StepCheck sc;
  sc.cell = cr.cell->name;
  CharOptions o = base;
  const size_t mc = o.constraint_clock_s.size() / 2, md = o.constraint_data_s.size() / 2;
  o.constraint_clock_s = {base.constraint_clock_s[mc]};
  o.constraint_data_s = {base.constraint_data_s[md]};
  sc.fraction_a = base.constraint_step_fraction;
  sc.fraction_b = o.constraint_step_fraction = base.constraint_step_fraction / 2;
  o.max_step_s = base.max_step_s / 2;  // a clamped step halves too
  o.constraint_max_step_s = base.constraint_max_step_s / 2;
  auto jobs = constraint_jobs(o);
  std::vector<ConstraintColumn> cols(jobs.size());
  std::vector<std::function<void()>> work;
  for (size_t i = 0; i < jobs.size(); ++i) work.push_back([&, i] { cols[i] = measure_constraint(eng, spec, jobs[i], o); });
  run_jobs(work, o.jobs, cr.cell->name + " step check");
  for (auto& col : cols)
    for (auto& t : cr.result.constraints) {
      if (t.timing_type != timing_type_of(spec, col.job.check) || t.data_rise != col.job.data_rise) continue;
      sc.worst_delta_s = std::max({sc.worst_delta_s, std::abs(col.pushout[0] - t.pushout.values[mc][md]),
                                   std::abs(col.passfail[0] - t.passfail.values[mc][md])});
      sc.values += 2;
    }
  return sc;
}

}  // namespace

double pin_cap(const liberty::Cell& c, const std::string& pin) {
  for (auto& p : c.pins)
    if (p.name == pin) return p.capacitance_f;
  throw Error(2269, fmt::format("cell {}: no pin {}", c.name, pin));
}

LibraryGrids LibraryGrids::ci() {
  LibraryGrids g;
  g.transitions_ps = defaults::kCiTransitions_ps;
  g.loads_ff = defaults::kCiLoads_ff;
  g.constraint_ps = defaults::kCiConstraint_ps;
  return g;
}

LibertyRunOptions library_run_options(const kit::Corner& corner, const LibraryGrids& g, int jobs) {
  auto scaled = [](const std::vector<double>& v, double k) {
    std::vector<double> out;
    for (double x : v) out.push_back(x * k);
    return out;
  };
  LibertyRunOptions lo;
  for (auto& [fam, fg] : g.family)
    lo.family_grids[fam] = {scaled(fg.transitions_ps, 1e-12), scaled(fg.loads_ff, 1e-15), scaled(fg.constraint_ps, 1e-12)};
  auto& co = lo.char_opt;
  co.corner = corner;
  co.transitions_s = scaled(g.transitions_ps, 1e-12);
  co.loads_f = scaled(g.loads_ff, 1e-15);
  co.constraint_clock_s = co.constraint_data_s = scaled(g.constraint_ps, 1e-12);
  co.constraint_load_f = g.constraint_load_ff * 1e-15;
  co.resolution_s = g.resolution_ps * 1e-12;
  co.constraint_max_step_s = defaults::kConstraintMaxStep_ps * 1e-12;
  // Current-mode outputs, not CMOS ones: the settle times of defaults.h (the reason is there).
  co.settle_s = defaults::kCurrentModeSettle.settle_s;
  co.settle_ohm = defaults::kCurrentModeSettle.settle_ohm;
  co.seq_settle_ohm = defaults::kCurrentModeSettle.seq_settle_ohm;
  co.jobs = jobs;
  co.remeasure = true;
  co.error_points = -1;
  co.leakage_states = true;
  co.pulse_width = true;
  return lo;
}

CharOptions cell_options(const cells::Cell& cell, const sizing::SizedPoint& bias, const LibertyRunOptions& o) {
  CharOptions c = o.char_opt;
  if (auto it = o.family_grids.find(cell.family.name); it != o.family_grids.end()) {
    c.transitions_s = it->second.transitions_s;
    c.loads_f = it->second.loads_f;
    c.constraint_clock_s = c.constraint_data_s = it->second.constraint_s;
  }
  if (cell.bipolar()) {
    c.max_step_s = std::min(c.max_step_s, o.bipolar_max_step_s);
    c.constraint_max_step_s = std::min(c.constraint_max_step_s, o.bipolar_max_step_s);
  }
  const double rd = bias.vswing_v / (2 * bias.iss_a);
  if (rd > kSettleRd_ohm) {
    const double k = rd / kSettleRd_ohm;
    c.settle_s *= k;
    c.settle_ohm *= k;
    c.seq_settle_ohm *= k;
  }
  return c;
}

CornerRun run_corner(spice::Engine& eng, const kit::Corner& corner, const cells::Catalog& cat,
                     const LibertyRunOptions& o) {
  auto t0 = std::chrono::steady_clock::now();
  const int runs0 = eng.runs(), retries0 = step_retries();
  CornerRun r;
  r.corner = corner;
  r.opt = o.char_opt;
  r.bipolar_max_step_s = std::min(o.char_opt.max_step_s, o.bipolar_max_step_s);
  for (auto& [fam, g] : o.family_grids)
    for (auto& c : cat.cells)
      if (c.family.name == fam && (o.cells.empty() || std::find(o.cells.begin(), o.cells.end(), c.name) != o.cells.end()))
        r.family_grids[fam] = g;
  for (auto& c : cat.cells)
    if (o.cells.empty() || std::find(o.cells.begin(), o.cells.end(), c.name) != o.cells.end()) {
      CellRun cr;
      cr.cell = &c;
      cr.error = c.error;  // a catalog entry that failed to load (load_catalog keep_going)
      if (!cr.error.empty() && !o.keep_going) throw Error::passed(cr.error);
      r.cells.push_back(cr);
    }
  for (auto& n : o.cells) cat.cell(n);  // an unknown name is an error naming cells.yaml
  const int jobs = std::max(1, o.char_opt.jobs);

  // 1. Bias at this corner (netlist sizes, Iss held by the tail bias) and C_OX for eq. (6.13).
  std::vector<std::function<void()>> work;
  for (auto& cr : r.cells) {
    if (!cr.error.empty()) continue;
    work.push_back([&eng, &corner, &cr, &o] {
      try {
        sizing::Sizer sizer(eng, corner, *cr.cell);
        cr.bias = sizer.library_bias();
      } catch (const Error& e) {
        if (!o.keep_going) throw;
        cr.error = e.what();
      }
    });
  }
  work.push_back([&] { r.cox_f_per_m2 = measure_cox_f_per_m2(eng, o.char_opt.corner); });
  run_jobs(work, jobs, "bias " + corner.name);

  // 2. The scl_mux2 fits the latch model needs, one MUX per latch design (load variant and finger
  //    width: the MUX equally designed, char/latch_c2q_model.h): the select arc S->Z for CK->Q (the
  //    lower-level pair, eq. 6.11) and the data arc A->Z for D->Q (the upper-level pair, eq. 6.12),
  //    book §6.5.
  std::map<std::string, cells::Cell> muxes;  // by mux_key
  if (o.c2q_model) {
    for (auto& cr : r.cells)
      if (has_model(*cr.cell) && cr.error.empty()) {
        cells::Cell m = mux_like(cat, *cr.cell);
        muxes.emplace(mux_key(m), m);
      }
    std::vector<std::pair<const cells::Cell*, std::string>> todo;  // mux, arc input
    for (auto& [key, m] : muxes)
      for (const char* in : {"S", "A"}) todo.push_back({&m, in});
    std::vector<fit::FitResult> fits(todo.size());
    work.clear();
    for (size_t k = 0; k < todo.size(); ++k)
      work.push_back([&, k] { fits[k] = fit::fit_cell(eng, corner, *todo[k].first, todo[k].second); });
    run_jobs(work, jobs, "mux fit " + corner.name);
    for (size_t k = 0; k < todo.size(); ++k) r.fits[mux_key(*todo[k].first) + " " + fit::arc_name(fits[k].arc)] = fits[k];
  }

  // 3. Characterise every cell (each cell's sweeps run on the pool).
  for (auto& cr : r.cells) {
    if (!cr.error.empty()) continue;
    auto tc = std::chrono::steady_clock::now();
    try {
      cells::CellSpec spec = catalog_cell_spec(*cr.cell, corner, cr.bias);
      cr.result = characterize(eng, spec, cell_options(*cr.cell, cr.bias, o));
    } catch (const Error& e) {
      if (!o.keep_going) throw;
      cr.error = e.what();
      continue;
    }
    cr.wall_s = seconds_since(tc);
    auto& lc = cr.result.cell;
    const std::string supply = cr.cell->family.supply;
    for (auto& p : lc.pins) p.related_power_pin = supply;
    cr.area_um2 = device_area_um2(*cr.cell);
    lc.area_um2 = cr.area_um2;
    // Current-mode cells draw their tail currents all the time: the static power is Vsup x (Iss per
    // tail + the followers' I_SF), with Iss and I_SF as measured by the bias run.
    const double vsup = cr.cell->bipolar() ? corner.vcc_v : corner.vdd_v;
    cr.static_power_w = vsup * (cr.bias.iss_a * static_cast<double>(cr.cell->tails.size()) + cr.bias.isf_a);
    // The npn13G2 family sits on VCC (2.5 V): synthesis of VDD logic must never pick it (corner_library
    // states why it stays in the one library of the corner).
    lc.dont_use = cr.cell->family.supply != "VDD";
    lc.notes["Iss"] = fmt::format("{:.4g} uA measured (target {:.4g} uA{}), VBN = {:.4g} V", cr.bias.iss_a * 1e6,
                                  cr.bias.target.iss_a * 1e6,
                                  cr.bias.target.iss_a == cr.cell->family.iss_a ? "" : ", the tail bias holds the swing",
                                  cr.bias.params.at("vbn"));
    // The follower tails' bias too: a testbench of the cell (ebcml xcheck) needs every bias it states.
    if (auto vbs = cr.bias.params.find("vbs"); !cr.cell->follower_tails.empty() && vbs != cr.bias.params.end())
      lc.notes["Iss"] += fmt::format(", VBS = {:.4g} V", vbs->second);
    lc.notes["Vswing"] = fmt::format("{:.4g} V measured (differential, eq. 2.43)", cr.bias.vswing_v);
    lc.notes["variant"] = fmt::format("{} {}, {} load{}", cr.cell->family.name, cr.cell->kind, cr.cell->load,
                                      cr.cell->swap_outputs ? ", outputs swapped (inverter)" : "");
    for (auto& in : cr.cell->inputs) cr.gate[in] = pin_gate_area(*cr.cell, in);
    for (auto& t : cr.result.constraints)
      for (auto* w : {&t.pushout_width, &t.passfail_width})
        for (auto& row : w->values)
          for (double x : row) r.resolution_measured_s = std::max(r.resolution_measured_s, x);
  }

  // 4. Clock-to-Q against eq. (6.11) with (6.14) on the scl_mux2 select-arc fit, D->Q against
  //    eq. (6.12) with (6.14) on its data-arc fit, the MUX equally designed.
  if (o.c2q_model) {
    for (auto& cr : r.cells) {
      if (!cr.error.empty() || !has_model(*cr.cell)) continue;
      const auto& lc = cr.result.cell;
      const std::string q = cr.cell->outputs.begin()->first;
      // C_input: the D pin's measured capacitance plus the hold transistor's C_gd (latch_c2q_model.h).
      const double cin = pin_cap(lc, cr.cell->data);
      // Read at the bias run's target Iss (the family's, or the one that holds the swing) and the swing
      // the latch has at this corner (a fixed rppd load moves it: 0.655 V at ss).
      const double iss = cr.bias.target.iss_a, vsw = cr.bias.vswing_v;
      const double cgd = measure_hold_cgd_f(eng, corner, *cr.cell, iss, vsw);
      const auto& mux = muxes.at(mux_key(mux_like(cat, *cr.cell)));
      auto* ck = find_arc(lc, q, cr.cell->clock, "rising_edge");
      if (!ck) throw Error(2271, fmt::format("cell {}: no rising_edge arc {} -> {}", lc.name, cr.cell->clock, q));
      r.c2q.push_back(latch_model_table(eng, corner, mux, r.fits.at(mux_key(mux) + " S->Z"), *ck, *cr.cell, "CK->Q", iss,
                                        vsw, cin, cgd, measure_equal_mux_s(eng, corner, mux, *cr.cell, cr.bias, "S")));
      r.c2q_worst_pct = std::max(r.c2q_worst_pct.value_or(0.0), r.c2q.back().worst_pct);
      if (auto* dq = find_arc(lc, q, cr.cell->data, "combinational")) {
        r.c2q.push_back(latch_model_table(eng, corner, mux, r.fits.at(mux_key(mux) + " A->Z"), *dq, *cr.cell, "D->Q",
                                          iss, vsw, cin, cgd,
                                          measure_equal_mux_s(eng, corner, mux, *cr.cell, cr.bias, "A")));
        r.dq_worst_pct = std::max(r.dq_worst_pct.value_or(0.0), r.c2q.back().worst_pct);
      }
    }
  }

  // 5. Time-step part of the constraint error, on the first SCL latch and the first npn latch.
  if (o.step_check && o.char_opt.constraints) {
    for (const char* kind : {"scl_dlatch", "cml_latch"})
      for (auto& cr : r.cells) {
        if (!cr.error.empty() || cr.cell->kind != kind) continue;
        r.steps.push_back(step_check(eng, cr, catalog_cell_spec(*cr.cell, corner, cr.bias), cell_options(*cr.cell, cr.bias, o)));
        break;
      }
  }
  r.wall_s = seconds_since(t0);
  r.ngspice_runs = eng.runs() - runs0;
  r.step_retries = step_retries() - retries0;
  return r;
}

}  // namespace ebcml::chr
