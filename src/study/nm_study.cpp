#include "study/nm_study.h"

#include <cmath>
#include <functional>
#include <memory>
#include <optional>

#include <fmt/format.h>

#include "kit/npn_params.h"
#include "nm/noise_margin.h"
#include "sizing/probe.h"
#include "spice/pool.h"
#include "util/error.h"

namespace ebcml::study {

namespace {
std::string mv(double v, int prec = 1) { return fmt::format("{:.{}f}", v * 1e3, prec); }
}  // namespace

Table23 table_2_3(const std::string& csv_path) {
  Table23 t;
  t.rows = nm::load_nm_table(csv_path);
  const double vt = nm::kBookRoomVt_v;
  t.check = nm::check_nm_table(t.rows, vt);
  const auto range = nm::vt_range_reproducing(t.rows, 0.5);
  const auto at300 = nm::check_nm_table(t.rows, nm::thermal_voltage_v(300.0 - 273.15));
  using report::Align;
  t.table = {{"R_C*I_SS (mV)", "V_SWING (mV)", "NM book (mV)", "NM eq. 2.24 (mV)", "diff (mV)", "book line"},
             {Align::right, Align::right, Align::right, Align::right, Align::right, Align::right},
             {}};
  for (size_t i = 0; i < t.rows.size(); ++i)
    t.table.rows.push_back({fmt::format("{:g}", t.rows[i].rc_iss_mv), fmt::format("{:g}", t.rows[i].vswing_mv),
                            fmt::format("{:g}", t.rows[i].nm_book_mv), fmt::format("{:.2f}", t.check.nm_formula_mv[i]),
                            fmt::format("{:+.2f}", t.check.err_mv[i]), std::to_string(t.rows[i].book_line)});
  t.note = fmt::format(
      "V_T = {:.1f} mV: the book's room temperature (§2.2.1: \"room temperature (i.e., by assuming V_T ≈ 25 mV)\"), "
      "kT/q at {:.1f} K. Worst row V_SWING = {:g} mV: {:+.2f} mV. Every row rounds to the book's value for "
      "V_T in [{:.3f}, {:.3f}] mV; with kT/q at 300 K ({:.2f} mV) the worst row is off by {:.2f} mV.",
      vt * 1e3, vt / nm::kBoltzmannOverCharge_VperK, t.rows[t.check.worst].vswing_mv, t.check.err_mv[t.check.worst],
      range.lo_v * 1e3, range.hi_v * 1e3, at300.vt_v * 1e3, at300.worst_abs_mv());
  return t;
}

std::vector<std::string> nm_cell_names() {
  // The library has no CML inverter cell: its latch held transparent (CK = 1) is one current switch
  // from D to Q, the CML inverter of book §2.2 with the clock pair's Vce in series with the tail.
  return {"cml_latch_r", "cml_latch_p", "scl_buf_r", "scl_buf_p", "scl_buf_sf_r", "scl_buf_sf_p"};
}

std::optional<double> NmRow::err_r_pct() const {
  if (!with_r) return std::nullopt;
  return (with_r->nm_v - m.r.nm_v) / m.r.nm_v * 100.0;
}

std::optional<double> NmRow::err_r_av_pct() const {
  if (!with_r) return std::nullopt;
  return (with_r->av - m.r.av) / m.r.av * 100.0;
}

double bipolar_r_worst_pct(const std::vector<NmRow>& rows) {
  double w = 0;
  for (auto& r : rows) {
    if (auto e = r.err_r_pct()) w = std::max(w, std::fabs(*e));
    if (auto e = r.err_r_av_pct()) w = std::max(w, std::fabs(*e));
  }
  return w;
}

std::optional<double> NmRow::err_pct() const {
  if (!formula_v) return std::nullopt;
  return (m.r.nm_v - *formula_v) / *formula_v * 100.0;
}

void run_jobs(Context& ctx, const std::vector<std::function<void()>>& jobs, const std::string& label) {
  auto rep = spice::run_pool(jobs, ctx.jobs, label);
  if (rep.errors.size() > 1)
    for (auto& e : rep.errors) fmt::print(stderr, "{}: {}\n", label, e);
  if (!rep.errors.empty())
    throw Error::passed(rep.errors.size() == 1 ? rep.errors.front()
                                       : fmt::format("{} (and {} more failed jobs)", rep.errors.front(),
                                                     rep.errors.size() - 1));
}

std::vector<NmRow> run_nm_cells(Context& ctx, const cells::Catalog& cat, const std::vector<std::string>& names,
                                const std::vector<std::string>& corners) {
  struct Slot {
    std::vector<NmRow> rows;
  };
  std::vector<std::unique_ptr<Slot>> slots;
  std::vector<std::function<void()>> jobs;
  for (auto& name : names)
    for (auto& cn : corners) {
      slots.push_back(std::make_unique<Slot>());
      Slot* s = slots.back().get();
      const auto& cell = cat.cell(name);
      const auto& corner = ctx.corner(cn);
      jobs.push_back([&ctx, &cell, &corner, s] {
        sizing::Sizer sizer(*ctx.engine, corner, cell);
        const auto& f = cell.family;
        auto p = sizer.size({{f.iss_a, f.vswing_v, f.av}}).front();
        std::vector<nm::DcMode> modes = {nm::DcMode::differential};
        if (cell.bipolar()) modes.insert(modes.begin(), nm::DcMode::single_ended);  // eq. 2.24 and 2.14
        for (auto mode : modes) {
          NmRow r;
          r.cell = cell.name;
          r.sized = p;
          r.m = nm::measure_cell_dc_nm(*ctx.engine, corner, cell, p.params, mode);
          r.formula_v = nm::nm_formula_v(r.m.r);
          if (cell.bipolar()) {
            // The switching pair's card at the corner and at the device's own temperature.
            auto card_at = [&](double t) {
              return kit::read_npn_params(ctx.kit.models_dir() + "/cornerHBT.lib", corner.hbt, t, 1.0);
            };
            const double vsw = p.params.count("vsw") ? p.params.at("vsw") : cell.family.vswing_v;
            const bool se = mode == nm::DcMode::single_ended;
            // A PMOS load by its measured curve (nm/pmos_load.h), an rppd by its linear R_C.
            std::optional<nm::LoadCurve> load;
            if (cell.load == "pmos") load = nm::measure_pmos_load(*ctx.engine, corner, p.params, cell.family.vswing_v);
            // The driven input's common mode below the supply: the middle of its cells.yaml levels.
            const std::string pin = sizing::probe_for(cell).pin;
            const double cm_below =
                vsw / 4 + (cell.input_levels.at(pin) == "lower" ? cell.family.level_shift_v : 0.0);
            r.with_r = nm::bipolar_dc(card_at, corner.temp_c, p.iss_a, r.m.r.vswing_v, vsw / (se ? 4.0 : 2.0),
                                      cm_below, mode, load ? &*load : nullptr);
          }
          s->rows.push_back(r);
        }
      });
    }
  run_jobs(ctx, jobs, "nm");
  std::vector<NmRow> out;
  for (auto& s : slots) out.insert(out.end(), s->rows.begin(), s->rows.end());
  return out;
}

report::Table nm_rows_table(const std::vector<NmRow>& rows) {
  using report::Align;
  report::Table dc{{"cell", "corner", "mode", "Iss (mA)", "V_SWING (mV)", "A_V", "A_V eq. 2.10", "V_IL (mV)",
                    "V_IH (mV)", "NM_H (mV)", "NM_L (mV)", "NM meas (mV)", "NM formula (mV)", "formula", "error %",
                    "A_V with R", "error %", "NM with R (mV)", "error %"},
                   {Align::left, Align::left, Align::left, Align::right, Align::right, Align::right, Align::right,
                    Align::right, Align::right, Align::right, Align::right, Align::right, Align::right, Align::left,
                    Align::right, Align::right, Align::right, Align::right, Align::right},
                   {}};
  for (auto& rp : rows) {
    const auto& r = rp.m.r;
    auto e = rp.err_pct();
    const bool bip = r.device == nm::Device::bipolar;
    const char* which = !rp.formula_v ? "none"
                        : bip ? (r.mode == nm::DcMode::differential ? "eq. 2.14" : "eq. 2.24")
                              : "eq. 2.47";
    dc.rows.push_back({r.cell, r.corner, nm::to_string(r.mode), fmt::format("{:.4f}", rp.sized.iss_a * 1e3),
                       mv(r.vswing_v), fmt::format("{:.3f}", r.av),
                       bip ? fmt::format("{:.3f}", r.vswing_v / (4 * nm::thermal_voltage_v(r.temp_c))) : "-",
                       mv(r.vil_v), mv(r.vih_v), mv(r.nm_h_v), mv(r.nm_l_v), mv(r.nm_v),
                       rp.formula_v ? mv(*rp.formula_v) : "-", which, e ? fmt::format("{:+.1f}", *e) : "-",
                       rp.with_r ? fmt::format("{:.3f}", rp.with_r->av) : "-",
                       rp.with_r ? fmt::format("{:+.1f}", *rp.err_r_av_pct()) : "-",
                       rp.with_r ? mv(rp.with_r->nm_v) : "-",
                       rp.with_r ? fmt::format("{:+.1f}", *rp.err_r_pct()) : "-"});
  }
  return dc;
}

std::string nm_rows_note() {
  return "Each cell sized by `ebcml size` at its family's nominal point (cells.yaml) at that corner, then one DC sweep "
         "of its probe input (the latch's D with CK = 1, the buffer's A), other inputs held. Differential: "
         "v_i = v(P)-v(N), v_o = falling output minus the other; single-ended: v_i = v(D_P)-V_REF with D_N at V_REF, "
         "v_o = v(Q_N)-V_REF, V_REF = the mid-swing of the cell's own output levels. V_OH, V_OL at the input's logic "
         "levels (v_i = ±V_SWING/2 differential, ±V_SWING/4 single-ended); NM_H = V_OHmin-V_IHmin, "
         "NM_L = V_ILmax-V_OLmax at the slope -1 points; V_T = kT/q at the corner; eq. 2.47 at the measured "
         "differential swing and gain. A_V = measured |slope| at v_i = 0; A_V eq. 2.10 = V_SWING/(4 V_T), the ideal "
         "switch: the npn13G2's emitter resistance lowers the real gain, and with it the NM below eq. 2.14. "
         "error % = (NM meas - NM formula)/NM formula. \"with R\" (bipolar rows): the pair's transfer from the kit "
         "card, each transistor on its own (src/nm/bipolar_dc.h): VBIC's forward transport with the base charge q_b "
         "(the high-injection knee ikf and the Early terms of ver, vef), r_e and r_b, at its own temperature (rth "
         "times its own power), for the tail's Iss less the clock and data transistors' base currents and the "
         "measured swing; its errors are (model - measured)/measured. With the linear R_C of an rppd load "
         "the curve is odd (NM_H = NM_L); the triode PMOS load of cml_latch_p, whose resistance grows with its drop, is "
         "taken by its curve measured in ngspice (decks/pmos_load_iv.sp): the output of the balanced pair then sits "
         "above the mid-swing reference, which shifts the single-ended threshold and splits NM_H from NM_L.";
}

double bipolar_worst_pct(const std::vector<NmRow>& rows, const std::string& corner) {
  double w = 0;
  for (auto& r : rows)
    if (r.m.r.device == nm::Device::bipolar && r.m.r.corner == corner && r.err_pct())
      w = std::max(w, std::fabs(*r.err_pct()));
  return w;
}

}  // namespace ebcml::study
