#include "divider/divider_report.h"

#include <algorithm>

#include <set>

#include <fmt/format.h>

#include "defaults.h"
#include "report/markdown.h"
#include "report/provenance.h"

namespace ebcml::divider {

namespace {

std::string ps(double s) { return fmt::format("{:.1f}", s * 1e12); }
std::string ghz(double hz) { return fmt::format("{:.3f}", hz * 1e-9); }
std::string pct(double p) { return fmt::format("{:+.1f}", p); }
std::string edge(bool rise) { return rise ? "rise" : "fall"; }

std::string path_name(const StaPath& p) {
  return fmt::format("{}/CK {} -> {}/Q -> {}/D {}", p.ends.start_inst, edge(p.ends.ck_rise), p.ends.start_inst,
                     p.ends.end_inst, edge(p.ends.d_rise));
}

std::vector<report::Align> right_from(size_t first, size_t n) {
  std::vector<report::Align> a(n, report::Align::right);
  for (size_t i = 0; i < first && i < n; ++i) a[i] = report::Align::left;
  return a;
}

// "a to b" over the finished runs of one number.
template <class F>
std::string range(const std::vector<DividerRun>& runs, F f) {
  double lo = 1e300, hi = -1e300;
  for (auto& r : runs)
    if (r.error.empty()) {
      lo = std::min(lo, f(r));
      hi = std::max(hi, f(r));
    }
  if (lo > hi) return "n/a";
  return fmt::format("{:+.1f} to {:+.1f} %", lo, hi);
}

}  // namespace

std::string run_summary(const DividerRun& r) {
  std::string s = fmt::format("{} {} ({}; Liberty: {})\n", r.corner, r.cell, r.libs.latch_lib, r.libs.source);
  s += fmt::format("  bias vbn = {:.5g} V, swing {:.4g} V; D pin {:.2f} fF{}, CK pin {:.2f} fF\n",
                   r.libs.bias.params.at("vbn"), r.libs.bias.vswing_v, r.libs.d_cap_f * 1e15,
                   r.libs.d_cap_transparent_f > 0
                       ? fmt::format(" (closed latch; transparent {:.2f} fF)", r.libs.d_cap_transparent_f * 1e15)
                       : "",
                   r.libs.ck_cap_f * 1e15);
  for (auto& h : r.handoff)
    s += fmt::format("  hand-off into {}: opening-edge setup {} ps = margin {} + CK->Q pushout {} ({} -> {} ps); "
                     "D rise {}, fall {}; {} transients\n",
                     h.inst, ps(h.setup_s), ps(h.margin_s), ps(h.c2q_boundary_s - h.c2q_ref_s), ps(h.c2q_ref_s),
                     ps(h.c2q_boundary_s), ps(h.setup_rise_s), ps(h.setup_fall_s), h.transients);
  s += fmt::format("  OpenSTA minimum period from the Liberty alone: {} ps (fmax {} GHz; time borrowing and min_pulse_width); "
                   "cross-checks: {} ps with borrowing alone, {} ps hand-off\n",
                   ps(r.sta.tmin_borrow_pw_s), ghz(r.fmax_sta_hz()), ps(r.sta.tmin_borrow_s), ps(r.sta.tmin_handoff_s));
  s += fmt::format("  ngspice minimum period: {} ps (fails at {} ps; {} transients; smallest output peak {:.3f} V): "
                   "fmax {} GHz\n",
                   ps(r.spice.t_pass_s), ps(r.spice.t_fail_s), r.spice.transients, r.spice.amp_v,
                   ghz(r.spice.fmax_hz()));
  s += fmt::format("  worst path at {} ps: {}: OpenSTA {} ps, ngspice {} ps (spread {} ps over {})\n", ps(r.sta.tpath_s),
                   path_name(r.sta.path), ps(r.sta.path.delay_s()), ps(r.spice_path.delay_s),
                   ps(r.spice_path.spread_s), r.spice_path.occurrences);
  s += fmt::format("  path error {} %, fmax error {} % (Liberty alone); cross-checks {} % (hand-off), {} % (margin only), "
                   "{} % (borrowing without min_pulse_width)\n",
                   pct(r.path_err_pct), pct(r.fmax_err_pct), pct(r.fmax_handoff_err_pct), pct(r.fmax_margin_err_pct),
                   pct(r.fmax_borrow_err_pct));
  if (!r.libs.latch_lib_engine.empty())
    s += fmt::format("  with the engine's D capacitance (transparent latch): path {} ps ({} %), fmax {} GHz ({} %)\n",
                     ps(r.sta_engine.path.delay_s()), pct(r.path_engine_err_pct), ghz(1 / r.sta_engine.tmin_borrow_pw_s),
                     pct(r.fmax_engine_err_pct));
  s += fmt::format("  {:.0f} s, {} ngspice runs\n", r.wall_s, r.ngspice_runs);
  return s;
}

namespace {

// The SDC and the wires of every corner run (spec/timing.yaml), as the runs had them.
std::string spec_text(const std::vector<DividerRun>& runs) {
  const auto& spec = sta::project_timing_spec();
  const auto& sdc = spec.divider;
  std::string s = fmt::format(
      "\nFrom `spec/timing.yaml`: clock transition {:g} ps (20-80 %), q4 loaded with {:g} fF per side (set_load), "
      "derates early {:g} / late {:g}, OpenSTA's minimum period bisected to {:g} ps. Wires per side: {} {:g} um wide "
      "(the kit's tech LEF), C at the driver and R to the load pin (with {} vias of {:g} ohm):\n\n",
      sdc.clock_transition_s * 1e12, sdc.output_load_f * 1e15, spec.derate_early, spec.derate_late,
      sdc.period_resolution_s * 1e12, spec.layer.name, spec.layer.width_um, spec.vias_per_branch, spec.via.cut_ohm);
  std::set<std::string> done;  // a corner's wires, once (both variants have them)
  for (auto& r : runs) {
    if (r.wires.empty() || !done.insert(r.corner).second) continue;
    s += fmt::format("- {} (RC corner {}):", r.corner, spec.rc(r.corner).rc_corner);
    for (auto& w : r.wires)
      s += fmt::format(" {} {:g} um {:.3g} fF / {:.3g} ohm;", w.net, spec.divider_length(w.net), w.cap_f * 1e15, w.res_ohm);
    s.back() = '\n';
  }
  return s;
}

}  // namespace

std::string divider_report(const std::vector<DividerRun>& runs, const std::string& cmdline) {
  std::string s = "# Divide-by-4: OpenSTA against ngspice\n\n" + report::provenance_line() + "\n\n";
  s += fmt::format(
      "Written by `{}` (src/divider/, tcl/divider.tcl, decks/divider*.{{sp,control}}, decks/latch_handoff.*). "
      "Errors are OpenSTA relative to ngspice; the acceptance is {} % on both.\n\n",
      cmdline, defaults::kDividerBoundPct);

  report::Table t;
  t.header = {"corner", "latch", "worst path (OpenSTA)", "path STA ps", "path ngspice ps", "path err %",
              "fmax STA GHz (Liberty alone)", "fmax ngspice GHz", "fmax err %", "cross-check: hand-off GHz (err %)",
              "borrowing without min_pulse_width GHz (err %)", "power STA / ngspice µW (err %)", "wall s"};
  t.align = right_from(3, t.header.size());
  std::vector<const DividerRun*> failed;
  for (auto& r : runs) {
    if (!r.error.empty()) {
      failed.push_back(&r);
      continue;
    }
    t.rows.push_back({r.corner, r.cell, path_name(r.sta.path), ps(r.sta.path.delay_s()), ps(r.spice_path.delay_s),
                      pct(r.path_err_pct), ghz(r.fmax_sta_hz()), ghz(r.spice.fmax_hz()), pct(r.fmax_err_pct),
                      fmt::format("{} ({})", ghz(1 / r.sta.tmin_handoff_s), pct(r.fmax_handoff_err_pct)),
                      fmt::format("{} ({})", ghz(1 / r.sta.tmin_borrow_s), pct(r.fmax_borrow_err_pct)),
                      fmt::format("{:.1f} / {:.1f} ({})", r.sta.power.total_w * 1e6, r.spice_power_w * 1e6,
                                  pct(r.power_err_pct)),
                      fmt::format("{:.0f}", r.wall_s)});
  }
  s += report::markdown_table(t);
  if (!failed.empty()) {
    s += "\nNot run to the end (no Liberty for the latch at that corner, see below):\n\n";
    for (auto* r : failed) s += fmt::format("- {} {}: {}\n", r->corner, r->cell, r->error);
  }

  s += R"(
## The circuit

A 2-bit Johnson (twisted-ring) counter: two master-slave flip-flops of SCL D latches, four latches
in a ring `l1 (CK = ckb) -> l2 (ck) -> l3 (ckb) -> l4 (ck)`, with the pair of `q4` swapped into `l1`.
A Johnson counter of N flip-flops walks 2N states (00, 10, 11, 01 for N = 2), so every latch output
has a period of four clock periods: a divide by 4 (q2 and q4 in quadrature). The clock is one ideal
differential source at the CK (lower) levels; `ckb` and the twist are pair swaps, no inverter. In
the Verilog a swap is `ebc_pair_swap` (zero delay, `!A`, output transition = input transition, its
input capacitance that of the pin behind it). Wires q1..q4 (below), written once
(`src/divider/divider_netlist.h`) into the SPEF OpenSTA reads (every driver annotated, checked) and
into the ngspice netlist. Both sides use the same latch bias (`Sizer::library_bias`: the family's
Iss, or the swing on PMOS loads), the same logic levels (the cell's measured swing, CK 0.3 V lower)
and the same clock transition.
)" + spec_text(runs) + R"(
## How fmax is defined on each side

- ngspice: bisection on the clock period (geometric, to 0.5 %) inside one session. A period passes
  when, after 8 periods of warm-up, every latch output q1..q4 crosses zero at least 17 times, each
  half period lies within 2 T +- 0.5 T (duty 50 +- 12.5 %), each full period within 4 T +- 2 %, and
  the outputs follow in Johnson order (q2 rises within one T after q1, q3 after q2, q4 after q3, q1
  falls within one T after q4 rises): 8 output periods of a correct divide-by-4. Start: the legal
  state q1 = 1, q2 = q3 = q4 = 0 (a symmetric ring otherwise sits at its balanced DC point).
- OpenSTA: `report_clock_min_period` gives 0 for a design of latches, so `tcl/divider.tcl` bisects
  the period (to 0.05 ps) on "worst setup slack >= 0". Three readings of the latches:
  - *Liberty alone* (the fmax reported): OpenSTA as it is, time borrowing at every latch, with the
    clock pins' `min_pulse_width` checked at every trial period (`report_check_types
    -min_pulse_width`). A latch's min_pulse_width (high) in our Liberty is the phase width of a
    two-phase chain of the latch itself (`src/char/latch_chain.h`, `decks/pulse_width_chain.*`): six
    like latches in a row on complementary phases, each loaded by the next one's D pin, bisection on
    the half period until a stage's CK->Q exceeds 1.1 x its own at a wide phase (the 10 % criterion
    of every constraint in the library) or the data does not get through. Nothing measured outside
    the Liberty enters the Tcl: Liberty + SPEF + `create_clock`, `set_clock_transition`, `set_load`.
  - *borrowing without min_pulse_width*: a D may arrive after the opening edge and borrow up to the
    closing edge minus `setup_falling`; the borrowed time goes on through the D->Q arc. The limit it
    finds is about CK->Q + setup_falling (two latch delays would fit in one period).
  - *hand-off* (a cross-check only): `set_max_time_borrow 0` on every latch and, as setup
    uncertainty on each latch's CK pin, its opening-edge setup measured in ngspice on the divider's
    own wires (`src/divider/handoff.h`): the time the driving latch's output must cross before the
    receiving latch opens for the receiver's CK->Q to stay within 10 %, plus that pushout. The limit
    is then 2 x (CK->Q + opening-edge setup).

## Findings

1. The borrowing reading alone overestimates fmax ()" + range(runs, [](auto& r) { return r.fmax_borrow_err_pct; }) +
       R"(). In this ring each latch opens
   exactly when the latch feeding it closes. A D that crosses just before the opening edge comes
   from a driver that has only just crossed and continues by the slow regeneration of its hold pair;
   the receiver's CK->Q then grows (table below: CK->Q with D long settled against CK->Q at the
   limit); a D arriving after the opening edge is later still at Q. The Liberty D->Q arc
   (the latch transparent long before D moves, its output following D's ramp from its start) is
   much faster than that, and NLDM CK->Q assumes a settled D. Neither a Liberty `setup_rising` on a
   latch (OpenSTA then takes the latch for a negative-level one) nor `non_seq_setup_rising` (checked
   against the same-cycle edge) expresses a check at the opening edge, and OpenSTA reads no Liberty
   attribute that limits borrowing (only `set_max_time_borrow`).
2. What Liberty can carry is the phase width. The ring is a two-phase chain closed on itself: each
   half period must hold one latch's CK->Q plus the margin the next latch needs, and that margin
   grows as the driver's own output comes later (a pushed-out CK->Q hands a later D to the next
   stage: the chain settles on a steady margin for a wide enough phase and runs away below it). That
   is a property of the latch alone, measured on a chain of itself without the divider's wires, and
   the CK pin's min_pulse_width (high) carries it. OpenSTA's own check then asks for a half period
   of at least that width: fmax from the Liberty alone )" + range(runs, [](auto& r) { return r.fmax_err_pct; }) +
       R"( against ngspice.
   (The library's earlier min_pulse_width, a single latch with D long settled, is the pulse a latch
   needs alone; with it this reading was +42.2 to +54.2 %, reports/divider.md before the chain.)
3. The hand-off cross-check lands at )" + range(runs, [](auto& r) { return r.fmax_handoff_err_pct; }) +
       R"(; with the margin alone as opening-edge setup
   (no pushout) at )" + range(runs, [](auto& r) { return r.fmax_margin_err_pct; }) + R"(: the ring runs right at the setup boundary,
   where the real CK->Q is 10 % above the Liberty's.
4. The Liberty's D capacitance is measured on a transparent latch (its pair switching, Miller
   charge): tt scl_dlatch_p 29 fF per side. In the divider D switches only while its latch holds
   (pair without current): ~20 fF. With the engine's (transparent) value the path error is )" +
       range(runs, [](auto& r) { return r.path_engine_err_pct; }) + R"( and the
   fmax error (Liberty alone) )" + range(runs, [](auto& r) { return r.fmax_engine_err_pct; }) + R"( (the same: the min_pulse_width
   sets it, and the chain measures it with a like latch's D pin as load); the divider's library
   carries the closed-latch value.
5. Power (issue 11): `report_power` at the path period with each latch output toggling twice in four
   clock periods, against the average supply power of the same netlist in ngspice over 4 output
   periods (`decks/divider_power.control`): )" +
       range(runs, [](auto& r) { return r.power_err_pct; }) + R"(. A current-mode latch draws its tail
   current in every state; the Liberty's internal_power removes the 1/2 C V^2 OpenSTA adds as switching
   power (the pair swap too), so internal + switching is the small dynamic part the supply really gives.
)";

  if (!failed.empty())
    s += "6. Runs that stopped: each error above names its deck; without a Liberty or an ngspice number there is no "
         "comparison.\n\n";
  s += "\n## Opening-edge setups (hand-off cross-check) per run\n\n";
  report::Table h;
  h.header = {"corner", "latch", "into", "setup ps", "margin ps", "CK->Q ref ps", "CK->Q at limit ps", "transients"};
  h.align = right_from(3, h.header.size());
  for (auto& r : runs) {
    if (!r.error.empty()) continue;
    for (auto& x : r.handoff)
      h.rows.push_back({r.corner, r.cell, x.inst, ps(x.setup_s), ps(x.margin_s), ps(x.c2q_ref_s),
                        ps(x.c2q_boundary_s), std::to_string(x.transients)});
  }
  s += report::markdown_table(h);

  s += "\n## Details per run\n\n";
  report::Table d;
  d.header = {"corner", "latch", "D pin fF (closed / transparent)", "STA Tmin Liberty alone ps",
              "STA Tmin borrowing alone ps", "STA Tmin hand-off ps",
              "ngspice Tmin ps (fails at)", "ngspice transients", "smallest output peak V", "path period ps",
              "ngspice runs"};
  d.align = right_from(2, d.header.size());
  for (auto& r : runs) {
    if (!r.error.empty()) continue;
    d.rows.push_back(
        {r.corner, r.cell,
         r.libs.d_cap_transparent_f > 0 ? fmt::format("{:.2f} / {:.2f}", r.libs.d_cap_f * 1e15,
                                                      r.libs.d_cap_transparent_f * 1e15)
                                        : fmt::format("{:.2f}", r.libs.d_cap_f * 1e15),
         ps(r.sta.tmin_borrow_pw_s), ps(r.sta.tmin_borrow_s), ps(r.sta.tmin_handoff_s),
         fmt::format("{} ({})", ps(r.spice.t_pass_s), ps(r.spice.t_fail_s)), std::to_string(r.spice.transients),
         fmt::format("{:.3f}", r.spice.amp_v), ps(r.sta.tpath_s), std::to_string(r.ngspice_runs)});
  }
  s += report::markdown_table(d);
  s += "\nThe path is compared at twice OpenSTA's minimum period from the Liberty alone (a clock where no latch runs at its limit),\n"
       "ngspice measuring the launching CK crossing to the endpoint's D crossing over 4 output periods.\n";
  return s;
}

}  // namespace ebcml::divider
