#include "fit/keep_alive.h"

#include <cmath>

#include <fmt/format.h>

#include "cells/testbench.h"
#include "deck/render.h"
#include "fit/delay_sweep.h"
#include "kit/npn_params.h"
#include "nm/bipolar_dc.h"
#include "report/markdown.h"
#include "report/provenance.h"
#include "sizing/npn_ft.h"
#include "sizing/sizer.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::fit {

namespace {

// Times of the levels run (s): D and CK rise at 1 ps; CK falls (hold) at 300 ps, D at 600 ps.
constexpr double kTckFall = 300e-12, kTdFall = 600e-12;

KeepAliveLevels measure_levels(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell,
                               const sizing::SizedPoint& sp, double itail_a, double ika_a) {
  std::string out = to_lower(cell.outputs.begin()->first);
  std::string inputs = cells::step_input(cell, cell.clock, "1p", format_double(kTckFall), "1p") +
                       cells::step_input(cell, cell.data, "1p", format_double(kTdFall), "1p");
  deck::Vars v = {{"models", kit::model_lines(corner)},
                  {"netlist", cell.netlist},
                  {"params", cells::param_line(cell, corner.vcc_v, sp.params)},
                  {"supplies", cells::supply_lines(cell)},
                  {"inputs", inputs},
                  {"instance", cells::instance_line(cell, "XDUT")},
                  {"ika_a", format_double(ika_a)},
                  {"itail_a", format_double(itail_a)},
                  {"vbn_lo", format_double(sp.params.at("vbn") - 0.1)},
                  {"vbn_hi", format_double(sp.params.at("vbn") + 0.05)},
                  {"t_stop", format_double(kTdFall + 400e-12)},
                  {"t_transparent", format_double(kTckFall - 50e-12)},
                  {"t_hold", format_double(kTdFall - 50e-12)},
                  {"t_against", format_double(kTdFall + 350e-12)},
                  {"out_p", out + "_p"},
                  {"out_n", out + "_n"}};
  std::string name = fmt::format("keep_alive_levels[{}/{}/{}/{}]", cell.name, corner.name, itail_a, ika_a);
  auto m = eng.measure(deck::render_file(deck::decks_dir() + "/keep_alive_levels.sp", v), name);
  auto get = [&](const char* k) {
    auto it = m.find(k);
    if (it == m.end()) throw Error(1811, fmt::format("{}: ran, but printed no '{}'", name, k));
    return it->second;
  };
  KeepAliveLevels l;
  l.vbn_v = get("vbn_ka");
  l.i_total_a = get("i_total");
  l.v_transparent = get("v_transparent");
  l.v_hold = get("v_hold");
  l.v_hold_against = get("v_hold_against");
  return l;
}

}  // namespace

KeepAliveResult run_keep_alive(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell) {
  if (!cell.bipolar()) throw Error(1812, fmt::format("{}: keep-alive biasing is for the npn13G2 CML latch", cell.netlist));
  KeepAliveResult r;
  r.cell = cell.name;
  r.corner = corner.name;
  r.vswing_v = cell.family.vswing_v;
  r.peak_ic_a = sizing::measure_npn_ft(eng, corner).peak_ic_a;
  for (double f : kKeepAliveIssFrac) r.iss.push_back(f * r.peak_ic_a);
  sizing::Sizer sizer(eng, corner, cell);
  std::vector<sizing::Target> targets;
  for (double i : r.iss) targets.push_back({i, r.vswing_v, cell.family.av});
  auto sized = sizer.size(targets);
  auto card_at = [&](double t) {
    return kit::read_npn_params(eng.kit().models_dir() + "/cornerHBT.lib", corner.hbt, t, 1.0);
  };
  for (size_t k = 0; k < r.iss.size(); ++k) {
    const double iss = r.iss[k], ika = kKeepAliveFraction * iss;
    r.plain.push_back(measure_levels(eng, corner, cell, sized[k], iss, 0.0));
    r.ka.push_back(measure_levels(eng, corner, cell, sized[k], iss - ika, ika));
    // The next gate (the plain latch's own transfer at its measured swing, nm/bipolar_dc.h) driven by
    // these held levels: its NM (eq. 2.11) shrinks by whatever the held level lost.
    const auto& pl = r.plain.back();
    const double nm_plain =
        nm::bipolar_dc(card_at, corner.temp_c, iss, 2 * std::fabs(pl.v_transparent), r.vswing_v / 2, r.vswing_v / 4,
                       nm::DcMode::differential)
            .nm_v;
    for (auto* l : {&r.plain.back(), &r.ka.back()})
      l->nm_hold_against_v = nm_plain - (std::fabs(pl.v_transparent) - std::fabs(l->v_hold_against));
  }
  // CK -> Q with and without the split, same sized cells and loads.
  std::vector<GridPoint> grid;
  for (double i : r.iss)
    for (double cl : kKeepAliveLoadsF) grid.push_back({i, r.vswing_v, cl});
  auto plain = measure_delays(eng, corner, cell, grid, cell.family.av);
  DelayOptions o;
  o.extra_lines = ".param ika=0\nIKA xdut.ns 0 {ika}";
  o.adjust = [&](DelayPoint& p) {
    for (size_t k = 0; k < r.iss.size(); ++k)
      if (p.at.iss_a == r.iss[k]) {
        p.params["vbn"] = r.ka[k].vbn_v;
        p.params["ika"] = kKeepAliveFraction * p.at.iss_a;
      }
  };
  auto ka = measure_delays(eng, corner, cell, grid, cell.family.av, o);
  for (size_t i = 0; i < grid.size(); ++i)
    r.points.push_back({grid[i].iss_a, grid[i].vswing_v, grid[i].cl_f, plain[i].tau_s, ka[i].tau_s});
  return r;
}

std::string keep_alive_markdown(const KeepAliveResult& r) {
  std::string md = fmt::format(
      "# Keep-alive bias split: {} at {}\n\nWritten by `ebcml keep-alive {} --corner {}`. The paper's \"keep alive\" "
      "(Kakani-Dai-Jaeger §4-5): the clock pair's tail gives up {:.0f} % of I_SS to a current source on the data pair's "
      "emitters, total current unchanged, so the data transistors never turn off. Same sized cell (Vswing {} V), same "
      "I_SS, both measured in ngspice. The paper reports 363 -> 313 ps on its divide-by-two (written \"about 11 %\"; "
      "the arithmetic is -13.8 %) and a slightly reduced output swing.\n\n",
      r.cell, r.corner, r.cell, r.corner, 100 * kKeepAliveFraction, r.vswing_v);
  md += report::provenance_line() + "\n\n";
  report::Table t{{"Iss (mA)", "% of peak f_T", "CL (fF)", "CK->Q plain (ps)", "CK->Q keep-alive (ps)", "change %"}, {}, {}};
  for (auto& p : r.points)
    t.rows.push_back({fmt::format("{:.3f}", p.iss_a * 1e3), fmt::format("{:.0f}", 100 * p.iss_a / r.peak_ic_a),
                      fmt::format("{:g}", p.cl_f * 1e15), fmt::format("{:.2f}", p.tau_plain_s * 1e12),
                      fmt::format("{:.2f}", p.tau_ka_s * 1e12), fmt::format("{:+.1f}", p.change_pct())});
  md += "## CK -> Q delay\n\n" + report::markdown_table(t) + "\n";
  report::Table l{{"Iss (mA)", "bias", "total I (mA)", "level transparent (mV)", "level held (mV)",
                   "level held, D against (mV)", "NM of the next gate (mV)"},
                  {},
                  {}};
  for (size_t k = 0; k < r.iss.size(); ++k)
    for (auto [name, lv] : {std::pair<const char*, const KeepAliveLevels*>{"plain", &r.plain[k]}, {"keep-alive", &r.ka[k]}})
      l.rows.push_back({fmt::format("{:.3f}", r.iss[k] * 1e3), name, fmt::format("{:.3f}", lv->i_total_a * 1e3),
                        fmt::format("{:.1f}", lv->v_transparent * 1e3), fmt::format("{:.1f}", lv->v_hold * 1e3),
                        fmt::format("{:.1f}", lv->v_hold_against * 1e3),
                        fmt::format("{:.1f}", lv->nm_hold_against_v * 1e3)});
  md += "## Output levels (differential) and noise margin\n\n" + report::markdown_table(l) +
        "\nLevel: v(Q_P) - v(Q_N), half the differential swing (R_C I_SS when fully switched). Total I: the supply "
        "current, emitter followers included. Held, D against: CK low with D switched against the stored value, where "
        "the keep-alive current flows into the opposite output. NM of the next gate: the plain latch's transfer with "
        "the card's transport (high injection, Early), resistances and self-heating (src/nm/bipolar_dc.h) at its "
        "transparent swing, less the level the held state lost (eq. 2.11: NM = V_OHmin of the driver - V_IHmin of "
        "the receiver).\n";
  return md;
}

}  // namespace ebcml::fit
