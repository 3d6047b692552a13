#include "design/design_report.h"

#include <cmath>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "defaults.h"
#include "design/levels.h"
#include "report/markdown.h"
#include "report/provenance.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::design {

namespace {

std::string ps(double s) { return fmt::format("{:.1f}", s * 1e12); }
std::string ghz(double hz) { return fmt::format("{:.3f}", hz * 1e-9); }
std::string pct(double p) { return fmt::format("{:+.1f}", p); }
std::string mw(double w) { return fmt::format("{:.3f}", w * 1e3); }
std::string uw(double w) { return fmt::format("{:.2f}", w * 1e6); }
std::string edge(bool rise) { return rise ? "rise" : "fall"; }
// A signed error in % against its bound on both sides (the bounds of `ebcml design`'s verdict,
// study/check_fields.h: path and fmax defaults::kDesignBoundPct, power defaults::kPowerBoundPct).
bool within(double p, double bound_pct) { return std::fabs(p) <= bound_pct; }

std::string path_text(const StaPathReport& p) {
  return fmt::format("{} {} -> {} {}", p.start().pin, edge(p.start().rise), p.end().pin, edge(p.end().rise));
}

std::vector<report::Align> right_from(size_t first, size_t n) {
  std::vector<report::Align> a(n, report::Align::right);
  for (size_t i = 0; i < first && i < n; ++i) a[i] = report::Align::left;
  return a;
}

// What the stimulus covers: pseudo-random vectors, or for a design without data inputs how much of
// its outputs' sequence (output_period.h).
std::string sequence_text(const DesignInput& in) {
  if (!in.stim.inputs.empty()) return " of pseudo-random input vectors";
  if (!in.sequence_cycles)
    return fmt::format(" (no data input; its outputs do not repeat within {} cycles)", defaults::kMaxDesignCycles);
  if (in.stim.cycles >= *in.sequence_cycles)
    return fmt::format(" (no data input: the outputs' whole sequence, {} cycles before it repeats)", *in.sequence_cycles);
  return fmt::format(" (no data input: {} of the {} cycles of the outputs' sequence; a path that first changes an output "
                     "later is timed by OpenSTA but not run here, `--cycles {}` runs it all)",
                     in.stim.cycles, *in.sequence_cycles, *in.sequence_cycles);
}

// The wires every corner run had (spec/timing.yaml), one line per distinct model.
std::string wires_text(const FlowResult& f, const sta::TimingSpec& spec) {
  std::map<std::string, std::vector<std::string>> corners_of;
  for (auto& r : f.runs) corners_of[r.wires.describe()].push_back(r.corner);
  std::string s;
  for (auto& [model, corners] : corners_of)
    s += fmt::format("- Wires (SPEF and deck alike, spec/timing.yaml: {} {:g} um wide, R and C from the kit's tech LEF) "
                     "at {}: {}.\n",
                     spec.layer.name, spec.layer.width_um, fmt::join(corners, ", "), model);
  return s;
}

// Dynamic power (issue 21): ngspice's check-run power less the static power of its states, against
// OpenSTA's internal + switching power with the activities of the same run (design_run.h).
std::string dynamic_power_section(const FlowResult& f, const DesignOptions& d) {
  std::string s = fmt::format(
      "### Dynamic power\n\n"
      "About all of an SCL design's supply power is static (the tails), so the total above would hardly see a wrong "
      "internal_power. Here the dynamic part alone. ngspice: the check run's average supply power less the static power "
      "of the states it visits, measured as the Liberty's leakage_power is (the supply power of a held state, {} ps "
      "after its last edge, averaged over the last quarter of that): the same deck with the clock slowed to hold each "
      "half period's state that long (or one check period where that is longer), each half period's supply power "
      "averaged over that window and the half periods averaged, as the check run spends half a period in each. The "
      "supply does not settle within that hold (it is still falling 8 ns after an edge): the drift column is the "
      "largest change between the window's two halves; a longer hold would call less of the power static than the "
      "Liberty does. report_power weights the Liberty's leakage_power by the time in each state, "
      "and its internal_power is the supply energy of an edge above the static current less 1/2 C Vsup^2, the switching "
      "energy OpenSTA adds back. OpenSTA: report_power at the check period with the check run's activities "
      "(tcl/design_power.tcl): every net's crossings per cycle and time high at its driver, set with set_power_activity "
      "on the driving pin or input port, the clock two edges per period at duty 0.5. Error: OpenSTA's internal + "
      "switching against ngspice's dynamic power, % of its magnitude (bound {:g} %, both sides); static err: OpenSTA's "
      "leakage with the run's duties against ngspice's static power.\n\n",
      ps(d.static_hold_s), defaults::kPowerBoundPct);
  report::Table t{{"corner", "ngspice total (uW)", "ngspice static (uW)", "static drift (uW)", "ngspice dynamic (uW)",
                   "STA leakage (uW)", "STA internal (uW)", "STA switching (uW)", "STA internal + switching (uW)",
                   "dynamic err %", "static err %"},
                  right_from(1, 11), {}};
  for (auto& r : f.runs) {
    if (!r.error.empty() || !r.power_measured) {
      t.rows.push_back({r.corner, "-", "-", "-", "-", "-", "-", "-", "-", "-", "-"});
      continue;
    }
    t.rows.push_back({r.corner, uw(r.check_run.power_w), uw(r.spice_static_w), uw(r.static_run.worst_drift_w()),
                      uw(r.spice_dynamic_w), uw(r.sta_power.leakage_w), uw(r.sta_power.internal_w),
                      uw(r.sta_power.switching_w), uw(r.sta_power.dynamic_w()), pct(r.dynamic_power_err_pct),
                      pct(r.static_err_pct)});
  }
  return s + report::markdown_table(t) + "\n";
}

std::string cells_text(const DesignRun& r) {
  std::string s;
  for (auto& [c, k] : r.counts) s += fmt::format("{}{} {}", s.empty() ? "" : ", ", k, c);
  return s;
}

}  // namespace

HandoffCrossCheck handoff_cross_check(spice::Engine& eng, const cells::Catalog& cat, const FlowOptions& o) {
  HandoffCrossCheck h;
  divider::DividerOptions d;
  d.lib_dir = o.lib_dir;
  d.work_dir = o.work_dir + "/divider";
  d.jobs = o.jobs;
  for (auto& c : o.corners) {
    divider::DividerRun r;
    try {
      r = divider::run_divider(eng, c, cat, "r", d);
    } catch (const Error& e) {
      r.corner = c.name;
      r.variant = "r";
      r.error = e.what();
    }
    h.runs.push_back(std::move(r));
  }
  return h;
}

std::string design_summary(const FlowResult& f) {
  std::string s;
  const auto& in = f.input;
  s += fmt::format("design {} ({}): {} cells, {} level shifters; RTL reference over {} cycles ({})\n", in.netlist.top,
                   in.rtl, in.netlist.insts.size(), in.shifters, in.stim.cycles, in.expected.log);
  for (auto& r : f.runs) {
    if (!r.error.empty()) {
      s += fmt::format("{}: FAILED: {}\n", r.corner, r.error);
      continue;
    }
    s += fmt::format("{} ({}):\n", r.corner, r.lib);
    s += fmt::format("  OpenSTA: minimum period {} ps (fmax {} GHz; report_clock_min_period {} ps); worst setup path {} "
                     "= {} ps at {} ps; worst hold slack {} ps ({}); report_power {} mW (leakage {} mW)\n",
                     ps(r.sta.tmin_s), ghz(1 / r.sta.tmin_s), ps(r.sta.clock_min_period_s), path_text(r.sta.setup),
                     ps(r.sta.setup.delay_s()), ps(r.sta.treport_s), ps(r.sta.hold.slack_s), path_text(r.sta.hold),
                     mw(r.sta.power_w), mw(r.sta.leakage_w));
    s += fmt::format("  ngspice at {} ps: function {} over {} cycles{}; endpoint settles {} ps after the edge (latest of the {} cycles it moved in{}); "
                     "power {} mW\n",
                     ps(r.check_run.tper_s), r.function.pass ? "pass" : "FAIL", r.function.cycles,
                     r.function.pass ? "" : ": " + r.function.first_failure,
                     r.path_measured ? ps(r.spice_path_s) : "n/a", r.path_occurrences,
                     r.path_measured ? fmt::format(", cycle {}, {}", r.path_cycle, edge(r.spice_path_rise)) : "",
                     mw(r.check_run.power_w));
    s += fmt::format("  capture windows at {} ps: worst CK->Q {:.3f} x its reference at {} ps ({})\n", ps(r.check_run.tper_s),
                     r.capture.worst_ratio, ps(r.t_ref_s), r.capture.worst);
    if (r.fmax)
      s += fmt::format("  ngspice fmax {} GHz (passes {} ps, fails {} ps: {}; {} trials)\n", ghz(r.fmax->fmax_hz()),
                       ps(r.fmax->t_pass_s), ps(r.fmax->t_fail_s), r.fmax->at_fail.failure, r.fmax->trials);
    if (r.power_measured)
      s += fmt::format("  dynamic power: ngspice {} - static {} (held states, clock {} ps) = {} uW; OpenSTA with the run's activities: "
                       "internal {} + switching {} = {} uW (leakage {} uW)\n",
                       uw(r.check_run.power_w), uw(r.spice_static_w), ps(r.static_run.tper_s), uw(r.spice_dynamic_w),
                       uw(r.sta_power.internal_w), uw(r.sta_power.switching_w), uw(r.sta_power.dynamic_w()),
                       uw(r.sta_power.leakage_w));
    s += fmt::format("  errors: path {} %, fmax {} %, power {} % (leakage alone {} %), dynamic power {} %; {:.0f} s\n",
                     r.path_measured ? pct(r.path_err_pct) : "n/a", r.fmax ? pct(r.fmax_err_pct) : "n/a",
                     pct(r.power_err_pct), pct(r.leakage_err_pct),
                     r.power_measured ? pct(r.dynamic_power_err_pct) : "n/a", r.wall_s);
  }
  return s;
}

std::string design_report(const FlowResult& f, const HandoffCrossCheck& h, const FlowOptions& o, const std::string& cmdline) {
  const auto& in = f.input;
  const auto& d = o.design;
  std::string s = fmt::format("# Design {}: OpenSTA against ngspice on the same synthesized netlist\n\n", in.netlist.top);
  s += report::provenance_line() + "\n\n";
  s += fmt::format(
      "Written by `{}` (src/design/). The RTL `{}` is mapped by Yosys onto our Liberty (tcl/design_synth.tcl: "
      "dfflibmap and abc with -liberty; the npn13G2 cells cml_*, the PMOS-load variants *_p, the follower buffers and "
      "the level shifter kept out by dont_use), the level pass inserts a level shifter scl_ls_r on every net feeding a "
      "lower-level pin (src/design/levels.h), and that one netlist is timed by OpenSTA (tcl/design.tcl: Liberty + SPEF + "
      "create_clock, set_clock_transition, set_input_transition, set_input_delay, set_load, set_propagated_clock, "
      "set_timing_derate; nothing else, every value from spec/timing.yaml) and expanded to transistor level for ngspice (decks/design.sp: every cell's netlist from cells/, "
      "one tail-bias source per cell type at the Liberty's Sizer::library_bias, the SPEF's wires, a differential clock "
      "at the lower levels, the registers' RTL initial values as .ic). Every number below is from this run.\n\n",
      cmdline, in.rtl);
  s += fmt::format("- Netlist: {} cells after the level pass, {} of them level shifters", in.netlist.insts.size(), in.shifters);
  if (!f.runs.empty()) s += fmt::format(" ({})", cells_text(f.runs.front()));
  s += ".\n" + wires_text(f, d.timing());
  const sta::SdcSpec& sdc = d.timing().design;
  s += fmt::format("- Stimulus (spec/timing.yaml): clock transition {} ps (20-80 %), inputs {} ps transition {} ps after "
                   "each rising edge (set_input_delay), no set_output_delay, outputs loaded with {:g} fF per side "
                   "(set_load), derates early {:g} / late {:g}; {} cycles{}, the same in Icarus Verilog "
                   "(tcl/design_tb.v) and ngspice.\n",
                   ps(sdc.clock_transition_s), ps(sdc.input_transition_s), ps(sdc.input_delay_s),
                   sdc.output_load_f * 1e15, d.timing().derate_early, d.timing().derate_late, in.stim.cycles, sequence_text(in));
  s += fmt::format("- Function: every output just before every capturing edge must have the RTL's sign and at least "
                   "{:.0f} % of its full level Vswing/2 (a register still on its way has missed its capture window); "
                   "checked at {:.2f} x OpenSTA's minimum period. Capture windows: a register misses its window when "
                   "its CK->Q exceeds {:.2f} x its own CK->Q (same edge direction) at {:.1f} x the minimum period, the "
                   "10 % pushout that defines every setup in our Liberty. ngspice fmax: geometric bisection on the "
                   "period until the function fails or a register misses its capture window, over all cycles, to "
                   "{:.1f} %. Largest ngspice step {} ps.\n",
                   100 * kSettledFraction, sdc.report_period_factor, 1 + kCapturePushout, d.t_hi_factor,
                   100 * d.fmax_rel_res, ps(d.max_step_s));
  s += "- Worst path: OpenSTA's worst setup path at the check period, from the launching clock edge at the start "
       "flip-flop's CK pin (the clock source for a path from an input) to the endpoint's D pin; ngspice measures "
       "the same pins in the same run: in every cycle where the endpoint's D moves, from the launching edge to its "
       "last crossing before the next edge (a hazard counts: D has settled only after its last crossing), and keeps "
       "the latest. Power: report_power (leakage_power per input state, the switching OpenSTA adds, and the "
       "internal_power tables) against ngspice's average VDD power over the checked cycles. An SCL gate steers a "
       "constant tail current, so its supply power is almost all static; each internal_power value is the supply "
       "energy measured on its edge less 1/2 CL Vsup^2, so that internal plus switching is what the edge draws "
       "above the static current (char/internal_power.h). Limits: report_check_types -max_slew -max_capacitance "
       "lists every pin whose slew or load lies outside the Liberty's index (none expected).\n\n";

  report::Table t{{"corner", "cells", "STA Tmin (ps)", "STA fmax (GHz)", "ngspice fmax (GHz)", "fmax err %",
                   "STA path (ps)", "ngspice path (ps)", "path err %", "STA power (mW)", "ngspice power (mW)",
                   "power err %", "leakage err %", "function", "hold slack (ps)"},
                  right_from(1, 15), {}};
  for (auto& r : f.runs) {
    if (!r.error.empty()) {
      t.rows.push_back({r.corner, "-", "-", "-", "-", "-", "-", "-", "-", "-", "-", "-", "-", "error", "-"});
      continue;
    }
    t.rows.push_back({r.corner, std::to_string(r.cells), ps(r.sta.tmin_s), ghz(1 / r.sta.tmin_s),
                      r.fmax ? ghz(r.fmax->fmax_hz()) : "-", r.fmax ? pct(r.fmax_err_pct) : "-",
                      ps(r.sta.setup.delay_s()), r.path_measured ? ps(r.spice_path_s) : "never moved",
                      r.path_measured ? pct(r.path_err_pct) : "-", mw(r.sta.power_w), mw(r.check_run.power_w),
                      pct(r.power_err_pct), pct(r.leakage_err_pct),
                      fmt::format("{} ({} cycles at {} ps)", r.function.pass ? "pass" : "FAIL", r.function.cycles,
                                  ps(r.check_run.tper_s)),
                      ps(r.sta.hold.slack_s)});
  }
  s += report::markdown_table(t) + "\n";
  s += dynamic_power_section(f, d);

  s += "## Per corner\n\n";
  for (auto& r : f.runs) {
    if (!r.error.empty()) {
      s += fmt::format("- {}: failed: {}\n", r.corner, r.error);
      continue;
    }
    s += fmt::format("- {}: worst setup path {} ({} ps, slack {} ps at {} ps); worst hold path {} (slack {} ps); "
                     "report_clock_min_period {} ps; the endpoint moved in {} of {} cycles{}; function worst margin "
                     "{:.0f} % of Vswing/2",
                     r.corner, path_text(r.sta.setup), ps(r.sta.setup.delay_s()), ps(r.sta.setup.slack_s),
                     ps(r.sta.treport_s), path_text(r.sta.hold), ps(r.sta.hold.slack_s),
                     r.sta.clock_min_period_s > 0 ? ps(r.sta.clock_min_period_s) : "none", r.path_occurrences,
                     r.function.cycles,
                     r.path_measured ? fmt::format(" (latest in cycle {}, {})", r.path_cycle, edge(r.spice_path_rise)) : "",
                     100 * r.function.worst_margin);
    if (!r.function.pass) s += fmt::format("; first failure: {}", r.function.first_failure);
    s += fmt::format("; worst CK->Q at the check period {:.3f} x its reference ({})", r.capture.worst_ratio, r.capture.worst);
    if (r.fmax)
      s += fmt::format("; fmax bracket {} / {} ps, at the failing end: {}", ps(r.fmax->t_pass_s), ps(r.fmax->t_fail_s),
                       r.fmax->at_fail.failure);
    s += fmt::format("; power: report_power {} mW = leakage {} + switching {} + internal {} (leakage alone against "
                     "ngspice {} %); pins outside max_transition / max_capacitance: {}; {:.0f} s.\n",
                     mw(r.sta.power_w), mw(r.sta.leakage_w), mw(r.sta.switching_w), mw(r.sta.internal_w),
                     pct(r.leakage_err_pct), r.sta.limit_violations, r.wall_s);
  }

  std::string gaps;
  for (auto& r : f.runs) {
    if (!r.error.empty()) continue;
    auto gap = [&](const char* what, bool ok, const std::string& measured, double bound_pct) {
      if (!ok) gaps += fmt::format("- {} {}: {} (bound {} %)\n", r.corner, what, measured, format_double(bound_pct));
    };
    if (!r.function.pass) gaps += fmt::format("- {} function at {} ps: {}\n", r.corner, ps(r.check_run.tper_s), r.function.first_failure);
    gap("worst setup path", r.path_measured && within(r.path_err_pct, defaults::kDesignBoundPct),
        r.path_measured ? pct(r.path_err_pct) + " %" : "the endpoint never moved in the stimulus",
        defaults::kDesignBoundPct);
    if (r.fmax)
      gap("fmax", within(r.fmax_err_pct, defaults::kDesignBoundPct), pct(r.fmax_err_pct) + " %", defaults::kDesignBoundPct);
    gap("report_power", within(r.power_err_pct, defaults::kPowerBoundPct), pct(r.power_err_pct) + " %",
        defaults::kPowerBoundPct);
    gap("dynamic power (internal + switching)", r.power_measured && within(r.dynamic_power_err_pct, defaults::kPowerBoundPct),
        r.power_measured ? pct(r.dynamic_power_err_pct) + " %" : "not measured", defaults::kPowerBoundPct);
  }
  s += "\n## Outside the bounds\n\n" + (gaps.empty() ? std::string("None.\n") : gaps);

  if (!h.runs.empty()) {
    s += "\n## Cross-check: the divider's hand-off reading\n\n"
         "`ebcml divider --variant r` (src/divider/) at the same corners: its latch ring timed by OpenSTA from the "
         "Liberty alone (time borrowing and the latches' min_pulse_width) and with the hand-off reading (an "
         "opening-edge setup per latch measured in ngspice and injected as clock uncertainty). This flow injects "
         "nothing; the column on the right is its library-alone error on this design.\n\n";
    report::Table ht{{"corner", "divider fmax err %, Liberty alone", "divider fmax err %, hand-off", "this design fmax err %"},
                     right_from(1, 4), {}};
    for (size_t i = 0; i < h.runs.size(); ++i) {
      const auto& dr = h.runs[i];
      std::string mine = "-";
      for (auto& r : f.runs)
        if (r.corner == dr.corner && r.error.empty() && r.fmax) mine = pct(r.fmax_err_pct);
      if (!dr.error.empty())
        ht.rows.push_back({dr.corner, "error: " + dr.error, "-", mine});
      else
        ht.rows.push_back({dr.corner, pct(dr.fmax_err_pct), pct(dr.fmax_handoff_err_pct), mine});
    }
    s += report::markdown_table(ht);
  }
  return s;
}

}  // namespace ebcml::design
