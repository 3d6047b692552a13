#include "char/liberty_run.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <functional>

#include <fmt/format.h>

#include "char/catalog_spec.h"
#include "char/cell_area.h"
#include "char/constraint.h"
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
    throw Error(rep.errors.size() == 1 ? rep.errors.front()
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

double pin_cap(const liberty::Cell& c, const std::string& pin) {
  for (auto& p : c.pins)
    if (p.name == pin) return p.capacitance_f;
  throw Error(fmt::format("cell {}: no pin {}", c.name, pin));
}

// The scl_mux2 of the same load variant: the book's latch is "the MUX/XOR gate equally designed".
std::string mux_for(const cells::Cell& c) { return c.load == "pmos" ? "scl_mux2_p" : "scl_mux2_r"; }

bool has_model(const cells::Cell& c) { return c.kind == "scl_dlatch" || c.kind == "scl_dff"; }

std::string ps(double s) { return fmt::format("{:.4g}", s * 1e12); }
std::string ff(double f) { return fmt::format("{:.4g}", f * 1e15); }
std::string list(const std::vector<double>& v, double scale) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : ", ") + fmt::format("{:.4g}", x * scale);
  return s;
}

// Half the time step on one latch's constraints at the middle of the constraint grid: the change is
// the time-discretisation part of the constraint error (the bracket width is the other part).
StepCheck step_check(spice::Engine& eng, const CellRun& cr, const CellSpec& spec, const CharOptions& base) {
  StepCheck sc;
  sc.cell = cr.cell->name;
  CharOptions o = base;
  const size_t mc = o.constraint_clock_s.size() / 2, md = o.constraint_data_s.size() / 2;
  o.constraint_clock_s = {base.constraint_clock_s[mc]};
  o.constraint_data_s = {base.constraint_data_s[md]};
  sc.fraction_a = base.constraint_step_fraction;
  sc.fraction_b = o.constraint_step_fraction = base.constraint_step_fraction / 2;
  o.max_step_s = base.max_step_s / 2;  // a clamped step halves too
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

LibertyRunOptions library_run_options(const deck::Vars& corner_vars, const LibraryGrids& g, int jobs) {
  auto scaled = [](const std::vector<double>& v, double k) {
    std::vector<double> out;
    for (double x : v) out.push_back(x * k);
    return out;
  };
  LibertyRunOptions lo;
  auto& co = lo.char_opt;
  co.corner_vars = corner_vars;
  co.transitions_s = scaled(g.transitions_ps, 1e-12);
  co.loads_f = scaled(g.loads_ff, 1e-15);
  co.constraint_clock_s = co.constraint_data_s = scaled(g.constraint_ps, 1e-12);
  co.constraint_load_f = g.constraint_load_ff * 1e-15;
  co.resolution_s = g.resolution_ps * 1e-12;
  // The decks fail a point whose output still moves by 1 % of its swing over the last quarter of
  // its settle time: that needs ~7.5 time constants. SCL outputs settle through R_D = Vswing/(2 Iss)
  // ~ 1.5 kOhm (eq. 7.15) with ~100 ps at no load (measured on scl_dlatch_r D->Q: 1.04 % left at
  // 0.6 ns); 1 ns + 15 kOhm x C covers R_D up to 2 kOhm (npn latch: R_C = 0.25 kOhm).
  co.settle_s = 1.0e-9;
  co.settle_ohm = 15e3;
  co.seq_settle_ohm = 15e3;
  co.jobs = jobs;
  return lo;
}

CharOptions cell_options(const cells::Cell& cell, const sizing::SizedPoint& bias, const LibertyRunOptions& o) {
  CharOptions c = o.char_opt;
  if (cell.bipolar()) c.max_step_s = std::min(c.max_step_s, o.bipolar_max_step_s);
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
  for (auto& c : cat.cells)
    if (o.cells.empty() || std::find(o.cells.begin(), o.cells.end(), c.name) != o.cells.end()) {
      CellRun cr;
      cr.cell = &c;
      r.cells.push_back(cr);
    }
  for (auto& n : o.cells) cat.cell(n);  // an unknown name is an error naming cells.yaml
  const int jobs = std::max(1, o.char_opt.jobs);

  // 1. Bias at this corner (netlist sizes, Iss held by the tail bias) and C_OX for eq. (6.13).
  std::vector<std::function<void()>> work;
  for (auto& cr : r.cells)
    work.push_back([&eng, &corner, &cr, &o] {
      try {
        sizing::Sizer sizer(eng, corner, *cr.cell);
        cr.bias = sizer.library_bias();
      } catch (const Error& e) {
        if (!o.keep_going) throw;
        cr.error = e.what();
      }
    });
  work.push_back([&] { r.cox_f_per_m2 = measure_cox_f_per_m2(eng, o.char_opt.corner_vars); });
  run_jobs(work, jobs, "bias " + corner.name);

  // 2. The scl_mux2 fits the latch model needs (one per load variant of a latch or flip-flop present).
  if (o.c2q_model) {
    std::vector<std::string> muxes;
    for (auto& cr : r.cells)
      if (has_model(*cr.cell) && cr.error.empty() &&
          std::find(muxes.begin(), muxes.end(), mux_for(*cr.cell)) == muxes.end())
        muxes.push_back(mux_for(*cr.cell));
    std::vector<fit::FitResult> fits(muxes.size());
    work.clear();
    for (size_t k = 0; k < muxes.size(); ++k)
      work.push_back([&, k] { fits[k] = fit::fit_cell(eng, corner, cat.cell(muxes[k])); });
    run_jobs(work, jobs, "mux fit " + corner.name);
    for (size_t k = 0; k < muxes.size(); ++k) r.fits[muxes[k]] = fits[k];
  }

  // 3. Characterise every cell (each cell's sweeps run on the pool).
  for (auto& cr : r.cells) {
    if (!cr.error.empty()) continue;
    auto tc = std::chrono::steady_clock::now();
    try {
      CellSpec spec = catalog_cell_spec(*cr.cell, corner, cr.bias);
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
    lc.leakage_power_w = cr.static_power_w;
    lc.notes["Iss"] = fmt::format("{:.4g} uA measured (target {:.4g} uA{}), VBN = {:.4g} V", cr.bias.iss_a * 1e6,
                                  cr.bias.target.iss_a * 1e6,
                                  cr.bias.target.iss_a == cr.cell->family.iss_a ? "" : ", the tail bias holds the swing",
                                  cr.bias.params.at("vbn"));
    lc.notes["Vswing"] = fmt::format("{:.4g} V measured (differential, eq. 2.43)", cr.bias.vswing_v);
    lc.notes["variant"] = fmt::format("{} {}, {} load{}", cr.cell->family.name, cr.cell->kind, cr.cell->load,
                                      cr.cell->swap_outputs ? ", outputs swapped (inverter)" : "");
    for (auto& in : cr.cell->inputs) cr.gate[in] = pin_gate_area(*cr.cell, in);
    for (auto& t : cr.result.constraints)
      for (auto* w : {&t.pushout_width, &t.passfail_width})
        for (auto& row : w->values)
          for (double x : row) r.resolution_measured_s = std::max(r.resolution_measured_s, x);
  }

  // 4. Clock-to-Q (and D->Q) against eq. (6.14) with the scl_mux2 fit.
  if (o.c2q_model) {
    for (auto& cr : r.cells) {
      if (!cr.error.empty() || !has_model(*cr.cell)) continue;
      const auto& fitr = r.fits.at(mux_for(*cr.cell));
      const auto& lc = cr.result.cell;
      const std::string q = cr.cell->outputs.begin()->first;
      // The hold pair has the sampling pair's W_n, L_n (cells/*.sp): its eq. (6.13) capacitance is the
      // D pin's, measured.
      const double cin = pin_cap(lc, cr.cell->data);
      const double w_n = cr.cell->default_params.at("w_n");
      // The fit's samples carry the target (Iss, Vswing) each point was sized for (src/fit); the model
      // is read at the bias run's target (the family's Iss, or the Iss that holds the swing).
      const double iss = cr.bias.target.iss_a, vsw = cr.cell->family.vswing_v;
      auto* ck = find_arc(lc, q, cr.cell->clock, "rising_edge");
      if (!ck) throw Error(fmt::format("cell {}: no rising_edge arc {} -> {}", lc.name, cr.cell->clock, q));
      r.c2q.push_back(latch_model_table(fitr, *ck, lc.name, "CK->Q", iss, vsw, w_n, cin));
      r.c2q_worst_pct = std::max(r.c2q_worst_pct.value_or(0.0), r.c2q.back().worst_pct);
      if (auto* dq = find_arc(lc, q, cr.cell->data, "combinational"))
        r.c2q.push_back(latch_model_table(fitr, *dq, lc.name, "D->Q", iss, vsw, w_n, cin));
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

liberty::Library corner_library(const CornerRun& r) {
  const auto& k = r.corner;
  const auto& o = r.opt;
  liberty::Library lib;
  lib.name = "ebcml_" + k.name;
  lib.corner = k.name;
  lib.nom_voltage_v = k.vdd_v;
  lib.nom_temperature_c = k.temp_c;
  lib.voltage_map = {{"VDD", k.vdd_v}, {"VCC", k.vcc_v}, {"VSS", 0.0}};
  lib.slew_lower_pct = 100 * o.slew_lower;
  lib.slew_upper_pct = 100 * o.slew_upper;
  double step_delta = 0;
  for (auto& sc : r.steps) step_delta = std::max(step_delta, sc.worst_delta_s);
  if (o.constraints && r.resolution_measured_s + step_delta > kConstraintAbsBound_s)
    throw Error(fmt::format("library {}: measured constraint resolution {} ps + step check {} ps exceeds the stated "
                            "absolute bound {} ps",
                            lib.name, ps(r.resolution_measured_s), ps(step_delta), ps(kConstraintAbsBound_s)));
  auto& h = lib.header_comments;
  h.push_back(fmt::format("ebcml {} (ErrorBoundCML characterizer), corner {}: {} / {} / {}, {} C, VDD = {} V, VCC = {} V.",
                          EBCML_VERSION, k.name, k.mos, k.hbt, k.res, k.temp_c, k.vdd_v, k.vcc_v));
  h.push_back("Every table value is an ngspice measurement (cached by deck hash); nothing comes from a formula or a "
              "shipped library.");
  h.push_back("Differential pins: the netlist pair X_P/X_N is the Liberty pin X; its logic value is the sign of "
              "v(X_P) - v(X_N). An inverter is the buffer netlist with Z_P/Z_N read the other way round.");
  h.push_back("Bias ports VBN (tail), VBS (follower tails), VBP (cml_latch_p loads, VCC - 1.2 V) are set by a bias "
              "generator holding Iss (rppd-load SCL and npn13G2 cells) or the swing (PMOS-load SCL cells, whose triode "
              "loads move with the corner) and are not Liberty pins. SCL cells sit on VDD, npn13G2 CML cells on VCC.");
  h.push_back("Input levels: an upper-level pin swings each side between the supply and supply - Vswing/2; "
              "lower-level pins (S of scl_mux2, B of scl_xor2/scl_and2, CK of scl_dlatch/scl_dff) sit 0.3 V lower "
              "(cells/cells.yaml level_shift_v); Vswing = the cell's swing measured at this corner. Every output is "
              "upper-level except that of the level shifter scl_ls_r (loads under a common-mode resistor, Z = A, "
              "lower-level output): a net feeds lower-level pins only through scl_ls_r, which `ebcml design` inserts "
              "after mapping (keep it out of synthesis: dont_use scl_ls_*); a netlist joining an upper-level output "
              "to a lower-level pin is rejected.");
  h.push_back("Thresholds: delays between the differential zero crossings of input and output (50 %); transitions "
              "between 20 % and 80 % of the output's measured differential swing.");
  h.push_back("Units: time 1ps, capacitance 1fF, voltage 1V, current 1uA, resistance 1kohm, power 1nW. Capacitance "
              "and load are per side of a pair (a load index C means C on each of X_P and X_N). area = sum of drawn "
              "device areas in um^2 (not a layout); cell_leakage_power = static power Vsup x tail currents.");
  h.push_back(fmt::format("Delay grid: index_1 = input transition (20-80 %) {{{}}} ps, index_2 = load per output "
                          "side {{{}}} fF.",
                          list(o.transitions_s, 1e12), list(o.loads_f, 1e15)));
  if (o.constraints)
    h.push_back(fmt::format("Constraint grid: index_1 = related (clock) transition {{{}}} ps, index_2 = constrained "
                            "(data) transition {{{}}} ps, load {} fF per output side.",
                            list(o.constraint_clock_s, 1e12), list(o.constraint_data_s, 1e12), ff(o.constraint_load_f)));
  h.push_back("Combinational arcs: an input with one sense in every state of the others is one unate arc (each "
              "sensitising state simulated, the worst kept). MUX select S and both XOR2 inputs change sense with "
              "the other inputs: one unate arc per state with a `when` condition; no arc is non_unate.");
  h.push_back("Sequential: latches (transparent at CK = 1): CK->Q rising_edge (the opening edge), D->Q combinational "
              "(transparent), setup_falling/hold_falling on D; flip-flops: rising_edge CK->Q, setup_rising/hold_rising.");
  if (o.constraints) {
    h.push_back("Constraints: bisection on the data offset inside one ngspice session, two criteria: pass-fail (the "
                "output reaches 90 % of its new level by the end of the window) and 10 % pushout (the output also "
                "crosses 50 % within 1.1 x the reference clock-to-Q; a latch's setup counts from the data edge, "
                "i.e. D->Q). A latch's hold has no output transition: pass-fail = the held level survives (within "
                "10 % at the end), 10 % criterion = the data edge adds at most 10 % of the swing to the disturbance of the held output (over what the closing edge alone leaves). "
                "This library carries the 10 % values; reports/liberty.md shows both side by side.");
    std::string step;
    for (auto& sc : r.steps)
      step += fmt::format("; halving the time step on {} ({} values at the grid's middle) moved them by at most {} ps",
                          sc.cell, sc.values, ps(sc.worst_delta_s));
    h.push_back(fmt::format("Bisection resolution: requested {} ps; measured widest final bracket {} ps{}. Constraint "
                            "values are accurate to +-{} ps absolute (> bracket + step change); values within {} ps "
                            "of zero are zero within that bound.",
                            ps(o.resolution_s), ps(r.resolution_measured_s), step, ps(kConstraintAbsBound_s),
                            ps(kConstraintAbsBound_s)));
  }
  h.push_back(fmt::format("Time step: largest step {} ps (npn13G2 cells {} ps); setup/hold runs {} of the faster "
                          "transition within that. Settle time after each event: {} ns + {} kOhm x load, scaled by "
                          "R_D / 2 kOhm for a cell whose measured R_D = Vswing/(2 Iss) exceeds 2 kOhm; a point whose "
                          "output still moves by 1 % of its swing is an error.",
                          ps(o.max_step_s), ps(r.bipolar_max_step_s), o.constraint_step_fraction,
                          o.settle_s * 1e9, o.settle_ohm * 1e-3) +
              (r.step_retries ? fmt::format(" {} points that hit \"timestep too small\" (a run ending a whole number of steps after its last breakpoint) ran again at 1/sqrt(2) x "
                                            "the step.",
                                            r.step_retries)
                              : ""));
  h.push_back(fmt::format("Pin capacitance: charge into the pin's P side over the input ramp / its voltage step, "
                          "median over the grid. Book eq. (6.13) predicts 2/3 W_n L_n C_OX per gate with C_OX = {:.4g} "
                          "fF/um^2 measured (Cgg/(W L) of a 10x10 um sg13_lv_nmos in strong inversion, "
                          "decks/gate_cox.sp).",
                          r.cox_f_per_m2 * 1e3));
  h.push_back("Cells (Iss, Vswing measured by Sizer::library_bias at this corner; pin capacitance measured / eq. 6.13):");
  for (auto& cr : r.cells) {
    if (!cr.error.empty()) {
      h.push_back(fmt::format("  {}: LEFT OUT: {}", cr.cell->name, cr.error));
      continue;
    }
    std::string caps;
    for (auto& in : cr.cell->inputs) {
      const auto& g = cr.gate.at(in);
      double m = pin_cap(cr.result.cell, in);
      caps += fmt::format(" {}={} fF", in, ff(m));
      if (g) caps += fmt::format(" (6.13: {} fF)", ff(eq613_input_cap_f(*g, r.cox_f_per_m2)));
    }
    h.push_back(fmt::format("  {}: Iss = {:.4g} uA, Vswing = {:.4g} V;{}", cr.cell->name, cr.bias.iss_a * 1e6,
                            cr.bias.vswing_v, caps));
  }
  if (r.c2q_worst_pct)
    h.push_back(fmt::format("Clock-to-Q vs the book's latch extension (eq. 6.14 on our scl_mux2 fit): worst |error| "
                            "{:.3g} % (reports/liberty.md).",
                            *r.c2q_worst_pct));
  for (auto& cr : r.cells)
    if (cr.error.empty()) lib.cells.push_back(cr.result.cell);
  if (lib.cells.empty()) throw Error(fmt::format("library {}: no cell was characterised", lib.name));
  return lib;
}

std::string c2q_sidecar_text(const CornerRun& r) {
  std::string s = fmt::format("# ebcml {}: clock-to-Q vs book eq. (6.14) on the scl_mux2 fit, corner {}\n",
                              EBCML_VERSION, r.corner.name);
  for (auto& t : r.c2q) s += fmt::format("# {} {} worst_pct {:.4g}\n", t.cell, t.arc, t.worst_pct);
  if (r.c2q_worst_pct) s += fmt::format("c2q_model_worst_pct {:.6g}\n", *r.c2q_worst_pct);
  else s += "c2q_model_worst_pct na\n";
  return s;
}

}  // namespace ebcml::chr
