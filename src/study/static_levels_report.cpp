// ebcml static-levels --report FILE: the static-level report of the cell set (use case 4, issue 3),
// every number measured by ngspice in this run or the cache (study/static_levels.cpp): sizes, swing,
// gain and noise margin of each cell at tt, the kit's gain limit, region limits (eq. 7.21, 7.16),
// stack headroom at every corner, the lower-level input shift, and the noise margins vs
// eq. (2.14)/(2.24)/(2.47) with the book's Table 2.3.
#include "study/static_levels_report.h"

#include <algorithm>
#include <cmath>
#include <memory>

#include <fmt/format.h>

#include "nm/noise_margin.h"
#include "report/provenance.h"
#include "sizing/probe.h"
#include "study/static_levels.h"
#include "util/text.h"

namespace ebcml::study {

namespace {

using report::Align;

std::string mv(double v, int prec = 1) { return fmt::format("{:.{}f}", v * 1e3, prec); }
std::string um(double m) { return fmt::format("{:.3g}", m * 1e6); }
std::string pct(double meas, double ref) { return fmt::format("{:+.2f}", 100.0 * (meas / ref - 1.0)); }

// Model parameter of the kit's npn13G2 (sg13g2_hbt_mod.lib, npn13G2_NX_vbic): re = 7.13 (4/Nx) ohm
// at tnom = 27 C, quoted to explain the gain, not used in any measured number.
constexpr double kNpnReOhmNx1 = 7.13 * 4.0;

std::string sizes_of(const cells::Cell& c, const std::map<std::string, double>& p) {
  auto g = [&](const char* k) { return p.count(k) ? p.at(k) : 0.0; };
  if (c.bipolar()) {
    std::string load = c.load == "pmos" ? fmt::format("PMOS {}/{} ({}f)", um(g("w_p")), um(g("l_p")), g("ng_p"))
                                        : fmt::format("rppd {}/{}", um(g("w_r")), um(g("l_r")));
    return fmt::format("npn Nx={:g}; load {}", g("nx"), load);
  }
  std::string load = c.load == "pmos" ? fmt::format("PMOS {}/{} ({:g}f)", um(g("w_p")), um(g("l_p")), g("ng_p"))
                                      : fmt::format("rppd {}/{}", um(g("w_r")), um(g("l_r")));
  std::string s = fmt::format("pair {}/{} ({:g}f); load {}; tail {}/{}", um(g("w_n")), um(g("l_n")), g("ng_n"), load,
                              um(g("w_t")), um(g("l_t")));
  if (p.count("w_sf")) s += fmt::format("; follower {}/{}", um(g("w_sf")), um(g("l_sf")));
  return s;
}

std::string cells_section(const StaticLevels& s) {
  report::Table t{{"cell", "region", "sizes W/L (µm), fingers", "bias (mV)", "Iss (µA)", "V_SWING (mV)", "err %", "A_V",
                   "err % / eq. 2.10", "NM meas (mV)", "NM formula (mV)", "err %", "I_LOW (µA)", "I_HIGH (µA)"},
                  {Align::left, Align::left, Align::left, Align::left, Align::right, Align::right, Align::right,
                   Align::right, Align::right, Align::right, Align::right, Align::right, Align::right, Align::right},
                  {}};
  std::string failed, own_av;
  for (auto& c : s.at_tt) {
    const auto& cell = *c.cell;
    const auto& p = c.sized;
    const auto& f = cell.family;
    std::string bias = fmt::format("VBN {}", mv(p.params.at("vbn"), 0));
    if (!cell.follower_tails.empty()) bias += fmt::format(", VBS {}", mv(p.params.at("vbs"), 0));
    const double av210 = p.vswing_v / (4 * nm::thermal_voltage_v(c.nm.r.temp_c));
    const double nm_f = *nm::nm_formula_v(c.nm.r);
    t.rows.push_back({cell.name, sizing::region_name(p.region), sizes_of(cell, p.params), bias,
                      fmt::format("{:.1f}", p.iss_a * 1e6), mv(p.vswing_v), pct(p.vswing_v, f.vswing_v),
                      fmt::format("{:.3f}", p.av),
                      cell.bipolar() ? fmt::format("eq. 2.10: {:.2f}", av210) : pct(p.av, f.av), mv(c.nm.r.nm_v),
                      mv(nm_f), fmt::format("{:+.1f}", 100 * (c.nm.r.nm_v / nm_f - 1)),
                      !c.limits_error.empty() ? "failed*" : cell.bipolar() ? "-" : fmt::format("{:.2f}", c.limits.i_low_a * 1e6),
                      !c.limits_error.empty() ? "failed*" : fmt::format("{:.0f}", c.limits.i_high_a * 1e6)});
    if (!c.limits_error.empty()) failed += fmt::format("\n- {}: {}", cell.name, c.limits_error);
    if (!cell.av_reason.empty()) own_av += fmt::format("\n- {}: A_V = {:g} ({})", cell.name, f.av, cell.av_reason);
  }
  if (!own_av.empty()) failed += "\nCells with their own gain target (cells.yaml av, err % against it):" + own_av + "\n";
  if (!failed.empty()) failed = "\n\\* the region limits could not be found:" + failed + "\n";
  const auto& scl = s.at_tt.front().cell->family;
  return fmt::format(
      "## Cells at {}\n\nSized by `ebcml size` (book §7.3, Table 7.1) at the family's nominal point (cells.yaml: SCL "
      "Iss = {:.0f} µA, V_SWING = {:.2f} V, A_V = {:g}; CML Iss = 1 mA, V_SWING = 0.5 V), then verified by ngspice: "
      "V_SWING and A_V from `op` at the probe input's logic levels and ±1 mV (the latch's D with CK = 1, the "
      "flip-flop's master), NM from a differential DC sweep (both slope -1 points) against eq. 2.47 at the sweep's swing "
      "and gain (MOS) or eq. 2.14 (bipolar). I_LOW (eq. 7.21): below it the pair is minimum width; I_HIGH (eq. 7.16): "
      "above it the load is minimum length and grows in width (region L/M/H of Table 7.1). Inverter entries are the "
      "buffer with swapped outputs.\n\n{}{}\n",
      s.tt, scl.iss_a * 1e6, scl.vswing_v, scl.av, report::markdown_table(t), failed);
}

std::string latch_gain_section(const StaticLevels& s) {
  report::Table t{{"cell", "A_V op ±1 mV", "A_V DC sweep", "A_V ac", "A_V eq. 2.10", "ac / eq. 2.10", "R_E,eq (Ω)",
                   "NM meas (mV)", "NM eq. 2.14 (mV)", "NM eq. 2.14 at V_T,eff (mV)"},
                  {Align::left, Align::right, Align::right, Align::right, Align::right, Align::right, Align::right,
                   Align::right, Align::right, Align::right},
                  {}};
  for (auto& c : s.at_tt) {
    if (!c.cell->bipolar()) continue;
    const auto& r = c.nm.r;
    const double vt = nm::thermal_voltage_v(r.temp_c);
    const double av210 = c.sized.vswing_v / (4 * vt);
    // Degenerated pair: A_V = gm R_C / (1 + gm R_E) with gm = (Iss/2)/V_T, so
    // R_E = (A_V,2.10/A_V - 1) 2 V_T / Iss, from the electrical (ac) gain.
    const double re = (av210 / c.nm.av_ac - 1) * 2 * vt / c.sized.iss_a;
    // The ideal tanh curve (eq. 2.5) with the measured DC gain: V_T,eff = V_SWING/(4 A_V).
    const double vt_eff = r.vswing_v / (4 * r.av);
    t.rows.push_back({c.cell->name, fmt::format("{:.3f}", c.sized.av), fmt::format("{:.3f}", r.av),
                      fmt::format("{:.3f}", c.nm.av_ac), fmt::format("{:.3f}", av210),
                      fmt::format("{:.3f}", c.nm.av_ac / av210), fmt::format("{:.1f}", re), mv(r.nm_v),
                      mv(nm::nm_bipolar_v(r.vswing_v, vt)), mv(nm::nm_bipolar_v(r.vswing_v, vt_eff))});
  }
  return fmt::format(
      "## Gain of the npn13G2 latch\n\nThe bipolar gain is not a sizing variable: eq. 2.10 gives A_V = V_SWING/(4 V_T) "
      "for an ideal switch. Measured three ways at the threshold (D with CK = 1): `op` at ±1 mV (the sizer), the slope "
      "of the DC transfer sweep, and an `ac` analysis. All are below eq. 2.10: each pair transistor carries "
      "Iss/2 = 0.5 mA through the kit's emitter resistance (npn13G2 at Nx = 1: re = {:.1f} Ω at 27 °C, a model "
      "parameter of sg13g2_hbt_mod.lib, gm·re ≈ 0.55) and near the model's high-injection knee (ikf = 2.25 mA at "
      "Nx = 1). R_E,eq is the emitter resistance that explains the ac gain. The two DC gains are higher than the ac "
      "gain because the model's self-heating (selft = 1) feeds back at DC: the transistor that takes more current "
      "heats and its V_BE falls; ngspice's VBIC ac analysis leaves that feedback out (with selft = 0 on every "
      "instance the DC slope equals the ac gain). The static noise margin is a DC property, so the DC gain is the "
      "one that shapes it. The lower gain moves the slope -1 points outwards: NM falls below eq. 2.14; eq. 2.14 "
      "evaluated with V_T,eff = V_SWING/(4 A_V,DC) (the ideal curve with the measured gain) accounts for part of "
      "the gap, the rest is the degenerated curve's shape.\n\n{}\n",
      kNpnReOhmNx1, report::markdown_table(t));
}

std::string gain_limit_section(const StaticLevels& s, const cells::Catalog& cat) {
  const auto& g = s.gmid;
  report::Table t{{"W (µm)", "gm/Id max (1/V)", "Id/W within 1 % of max (µA/µm)", "A_V max",
                   fmt::format("Id/W for A_V {:g} (µA/µm)", g.av[0]), fmt::format("W for A_V {:g} (µm)", g.av[0]),
                   fmt::format("W for A_V {:g} (µm)", g.av[1]), fmt::format("W for A_V {:g} (µm)", g.av[2])},
                  {Align::right, Align::right, Align::right, Align::right, Align::right, Align::right, Align::right,
                   Align::right},
                  {}};
  const double id = cat.families.at("scl").iss_a / 2;  // each pair device at Iss/2
  double best = 0, best_lo = 0, best_hi = 0;
  for (auto& w : g.widths) {
    if (w.gmid_max > best) {
      best = w.gmid_max;
      best_lo = w.dens_lo;
      best_hi = w.dens_hi;
    }
    t.rows.push_back({um(w.w_m), fmt::format("{:.2f}", w.gmid_max),
                      fmt::format("{:.2e} – {:.2e}", w.dens_lo, w.dens_hi),
                      fmt::format("{:.2f}", w.gmid_max * g.vswing_v / 4), fmt::format("{:.3g}", w.dens_for_av[0]),
                      fmt::format("{:.3g}", id / w.dens_for_av[0] * 1e6), fmt::format("{:.3g}", id / w.dens_for_av[1] * 1e6),
                      fmt::format("{:.3g}", id / w.dens_for_av[2] * 1e6)});
  }
  // The widths asked are hundreds of µm: read them on the widest measured device (one finger).
  const auto& wide = g.widths.back();
  return fmt::format(
      "## Gain limit of the kit\n\nA_V = gm R_D with gm = (gm/Id) Iss/2 and R_D = V_SWING/(2 Iss) (eq. 2.44, 7.15): "
      "A_V = (gm/Id) V_SWING/4, so A_V ≤ (gm/Id)max V_SWING/4. sg13_lv_nmos at L = 0.13 µm, one finger, source 0.5 V "
      "above the bulk, V_DS = 0.55 V, gate swept from 0.2 V below the source (decks/gmid_limit.sp). gm/Id max = "
      "{:.2f} /V, at Id/W = {:.2e} – {:.2e} µA/µm (within 1 % of the maximum: deep weak inversion): A_V max = {:.2f} "
      "at V_SWING = {:.2f} V, reached only at those densities. The book's A_V ≈ 4 (§7.3.1) needs gm/Id = {:.1f} /V, "
      "on the {:.0f} µm device at Id/W = {:.3g} µA/µm: W = {:.0f} µm per pair device at Id = Iss/2 = {:.0f} µA, "
      "against {:.0f} µm for A_V = {:g} (W for A_V = (Iss/2)/(Id/W of that row's device); the row whose W is near its "
      "answer is the self-consistent one). Input capacitance and the pair's drain capacitance grow with W, so A_V = 4 "
      "costs about {:.0f}x the width of A_V = {:g}. Assigned: A_V = {:g} (cells.yaml reason: \"{}\").\n\n{}\n",
      best, best_lo, best_hi, g.av_max(), g.vswing_v, 4.0 * g.av[0] / g.vswing_v, wide.w_m * 1e6, wide.dens_for_av[0],
      id / wide.dens_for_av[0] * 1e6, id * 1e6, id / wide.dens_for_av[2] * 1e6, g.av[2],
      wide.dens_for_av[2] / wide.dens_for_av[0], g.av[2], cat.families.at("scl").av, trim(cat.families.at("scl").reason),
      report::markdown_table(t));
}

std::string headroom_section(const StaticLevels& s, const cells::Catalog& cat) {
  report::Table t{{"cell"}, {Align::left}, {}};
  for (auto& c : s.corners) {
    t.header.push_back(c);
    t.align.push_back(Align::right);
  }
  double worst = 1e9;
  std::string worst_at;
  std::vector<std::string> low, triode, failed;
  for (auto& cell : cat.cells) {
    if (cell.swap_outputs) continue;
    const bool two = !sizing::probe_for(cell).lower_on.empty();
    std::vector<std::string> row = {cell.name};
    for (auto& cn : s.corners) {
      if (s.by_corner_error.count(cell.name) && s.by_corner_error.at(cell.name).count(cn)) {
        row.push_back("failed†");
        failed.push_back(fmt::format("- {} at {}: {}", cell.name, cn, s.by_corner_error.at(cell.name).at(cn)));
        continue;
      }
      const auto& h = s.by_corner.at(cell.name).at(cn).headroom_v;
      row.push_back(fmt::format("{}/{}/{}", mv(h.at("tail"), 0), two ? mv(h.at("lower"), 0) : "-", mv(h.at("upper"), 0)));
      if (!cell.bipolar() && h.at("tail") < worst) {
        worst = h.at("tail");
        worst_at = cell.name + " at " + cn;
      }
      if (!cell.bipolar() && h.at("tail") < 0.03) low.push_back(fmt::format("{} at {} ({} mV)", cell.name, cn, mv(h.at("tail"), 0)));
      for (const char* d : {"lower", "upper"})
        if (!cell.bipolar() && (two || std::string(d) == "upper") && h.at(d) < 0)
          triode.push_back(fmt::format("{} {} at {} ({} mV)", cell.name, d, cn, mv(h.at(d), 0)));
    }
    t.rows.push_back(row);
  }
  return fmt::format(
      "## Stack headroom at every corner\n\ntail/lower/upper in mV, on the conducting path with the probe input high "
      "(the sized nominal point of each corner): V_DS - V_DSAT of the tail, the lower (clock/select) and the upper "
      "(data) NMOS for SCL; V_CE of the tail, the clock and the data transistor for the npn13G2 latch (saturation below "
      "~0.3 V). \"-\": one-level cell. Smallest SCL tail headroom: {} mV ({}). Tail headroom below 30 mV (the tail "
      "leaves saturation, Iss then follows the supply and the input common mode): {}. Switching devices below "
      "V_DSAT (the conducting transistor's drain sits at the output low level, V_SWING/2 below its gate, so it "
      "enters triode when its threshold (with body effect) falls below about V_SWING/2, i.e. hot): {}.\n\n{}\n",
      mv(worst, 0), worst_at, low.empty() ? "none" : fmt::format("{}", fmt::join(low, "; ")),
      triode.empty() ? "none" : fmt::format("{}", fmt::join(triode, "; ")),
      report::markdown_table(t) +
          (failed.empty() ? "" : fmt::format("\n† the nominal point did not size:\n{}\n", fmt::join(failed, "\n"))));
}

std::string level_shift_section(const StaticLevels& s, const cells::Catalog& cat) {
  report::Table sf{{"cell", "corner", "V_SHIFT = v(X) - v(Z) (mV)"}, {Align::left, Align::left, Align::right}, {}};
  for (auto& r : s.nm)
    if (r.cell.find("_sf_") != std::string::npos)
      sf.rows.push_back({r.cell, r.m.r.corner, mv(r.m.sf_shift_v)});
  report::Table tr{{"lower-input shift", "VDD (V)", "V_LS (mV)", "result", "tail (mV)", "lower (mV)", "upper (mV)",
                    "V_SWING (mV)", "A_V"},
                   {Align::left, Align::right, Align::right, Align::left, Align::right, Align::right, Align::right,
                    Align::right, Align::right},
                   {}};
  for (auto& t : s.shift) {
    if (t.ok) {
      const auto& h = t.sized.headroom_v;
      tr.rows.push_back({t.label, fmt::format("{:.2f}", t.vdd_v), mv(t.vls_v, 0), "sized", mv(h.at("tail")),
                         mv(h.at("lower")), mv(h.at("upper")), mv(t.sized.vswing_v), fmt::format("{:.3f}", t.sized.av)});
    } else {
      tr.rows.push_back({t.label, fmt::format("{:.2f}", t.vdd_v), mv(t.vls_v, 0), "does not size: " + t.error, "-", "-",
                         "-", "-", "-"});
    }
  }
  const auto& scl = cat.families.at("scl");
  return fmt::format(
      "## Level shift of the lower-level inputs\n\nSeries-gated cells (MUX2 S, XOR2/AND2 B, latch/flip-flop CK) take "
      "their lower-pair inputs {:.0f} mV below the upper ones (cells.yaml level_shift_v), produced by a common-mode "
      "resistor above the driving cell's loads (R_CM·Iss = V_LS). The source-follower buffer (book §2.4.5, eq. 7.43) "
      "shifts by its V_GS, measured at the sized point:\n\n{}\n{} sized at its nominal point with its lower inputs "
      "shifted by the chosen V_LS and by the follower's shift measured at {} (headroom as in the table above):\n\n{}\n",
      scl.level_shift_v * 1e3, report::markdown_table(sf), s.shift_cell, s.tt, report::markdown_table(tr));
}

}  // namespace

void static_levels_report(const GlobalOptions& g, const StaticLevelsOptions& o) {
  const auto t23 = table_2_3(o.table);
  auto ctx = open_context(g);
  const auto cat = cells::load_catalog(cells::default_catalog_path());
  const auto s = measure_static_levels(ctx, cat, o.nm_corners);
  const double worst_pct = bipolar_worst_pct(s.nm, s.tt);
  std::string md = fmt::format(
      "# Static levels of the cell set\n\nWritten by `ebcml static-levels` (src/study/static_levels_report.cpp); every "
      "number is from ngspice on the IHP SG13G2 kit (corners.yaml) unless marked as a model parameter or a book "
      "value.\n\n");
  md += report::provenance_line() + "\n\n";
  md += cells_section(s) + "\n" + latch_gain_section(s) + "\n" + gain_limit_section(s, cat) + "\n" +
        headroom_section(s, cat) + "\n" + level_shift_section(s, cat) + "\n";
  md += "## Noise margin: DC sweeps vs the book\n\n" + report::markdown_table(nm_rows_table(s.nm)) + "\n" +
        nm_rows_note() + "\n\n## Noise margin: book Table 2.3 vs eq. (2.24)\n\n" + report::markdown_table(t23.table) +
        "\n" + t23.note + "\n";
  write_file_atomic(o.report, md);
  double min_tail = 1e9;
  size_t not_sized = 0;
  for (auto& [cell, m] : s.by_corner_error) not_sized += m.size();
  for (auto& [cell, m] : s.by_corner)
    if (!cat.cell(cell).bipolar())
      for (auto& [cn, p] : m) min_tail = std::min(min_tail, p.headroom_v.at("tail"));
  fmt::print("wrote {}\n", o.report);
  fmt::print("RESULT cells={} corners={} av_max={:.2f} min_tail_headroom_mv={:.0f} table_worst_mv={:.2f} "
             "dc_worst_pct={:.1f} headroom_not_sized={}\n",
             s.at_tt.size(), s.corners.size(), s.gmid.av_max(), min_tail * 1e3, t23.check.worst_abs_mv(), worst_pct,
             not_sized);
}

}  // namespace ebcml::study
