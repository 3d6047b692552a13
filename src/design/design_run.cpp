#include "design/design_run.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>

#include <fmt/format.h>

#include "design/design_library.h"
#include "design/levels.h"
#include "design/verilog_writer.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::design {

namespace {

double pct(double a, double b) { return 100.0 * (a / b - 1.0); }

std::string fmt_pct(bool ok, double v) { return ok ? fmt::format("{:.2f}", v) : "na"; }

// The endpoint of OpenSTA's setup path as a probe: the start is a flip-flop's clock pin or an input
// (then the launching edge is the clock port's).
PathProbe probe_of(const StaPathReport& p, const Netlist& n, const std::string& where) {
  auto split = [&](const std::string& full) {
    auto slash = full.rfind('/');
    if (slash == std::string::npos) return PinRef{"", full};
    return PinRef{full.substr(0, slash), full.substr(slash + 1)};
  };
  PathProbe pr;
  const auto s = split(p.start().pin), e = split(p.end().pin);
  pr.start = (s.inst.empty() || p.start().cell == "in") ? PinRef{"", ""} : s;
  if (e.inst.empty()) throw Error(3005, fmt::format("{}: the worst setup path ends at the port {}, not a register", where, e.pin));
  pr.end = e;
  pr.end_net = n.inst(e.inst).pins.at(e.pin);
  return pr;
}

}  // namespace

std::string DesignRun::result_line() const {
  return fmt::format("RESULT design={} corner={} function={} path_err_pct={} fmax_err_pct={} power_err_pct={:.2f} "
                     "dynamic_power_err_pct={} cells={} limit_violations={}",
                     top, corner, function.pass ? "pass" : "fail", fmt_pct(path_measured, path_err_pct),
                     fmt_pct(fmax.has_value(), fmax_err_pct), power_err_pct,
                     fmt_pct(power_measured, dynamic_power_err_pct), cells, sta.limit_violations);
}

std::vector<PinActivity> pin_activities(const std::vector<NetWire>& wires, const std::map<std::string, NetActivity>& nets,
                                        int cycles, const std::string& clock, const std::string& where) {
  std::vector<PinActivity> v;
  for (auto& w : wires) {
    if (w.net == clock) continue;  // the clock's is the clock's (tcl/design_power.tcl)
    auto it = nets.find(w.net);
    if (it == nets.end()) throw Error(3066, fmt::format("{}: no activity measured for net {}", where, w.net));
    const double per_cycle = it->second.toggles / cycles;
    if (w.driver.inst.empty())
      v.push_back({w.driver.pin, true, per_cycle, it->second.duty});
    else
      v.push_back({w.driver.text(), false, per_cycle, it->second.duty});
  }
  return v;
}

double dynamic_err_pct(double sta_w, double spice_w) { return 100.0 * (sta_w - spice_w) / std::fabs(spice_w); }

DesignRun time_design(const kit::Corner& corner, const cells::Catalog& cat, const DesignInput& in, const std::string& lib,
                      const DesignOptions& o, const std::string& work_dir) {
  std::filesystem::create_directories(work_dir);
  const Netlist& n = in.netlist;
  DesignRun r;
  r.top = n.top;
  r.corner = corner.name;
  r.lib = lib;
  r.counts = cell_counts(n);
  r.cells = static_cast<int>(n.insts.size());
  r.shifters = in.shifters;

  check_levels(n, cat, o.clock);  // the gate: never time or simulate a netlist with a level violation
  r.wires = design_wire_model(o.timing(), corner.name);
  r.net_wires = net_wires(n, cat, r.wires);
  r.verilog = work_dir + "/" + n.top + ".v";
  r.spef = work_dir + "/" + n.top + ".spef";
  write_file_atomic(r.verilog, write_verilog(n));
  write_file_atomic(r.spef, sta::write_spef(design_spef(n, r.net_wires)));

  StaInputs si;
  si.libs = {lib};
  si.verilog = r.verilog;
  si.spef = r.spef;
  si.top = n.top;
  si.clock = o.clock;
  si.spec = &o.timing();
  r.sta = run_sta_design(si, work_dir + "/sta");
  return r;
}

DesignSpiceSetup spice_setup(const kit::Corner& corner, const cells::Catalog& cat, const DesignInput& in,
                             const SpiceNetlist& sn, const std::map<std::string, CellBias>& biases,
                             const DesignOptions& o) {
  DesignSpiceSetup ss;
  ss.corner = corner;
  ss.netlist = &in.netlist;
  ss.spice = &sn;
  ss.clock_port = o.clock;
  for (auto& [c, b] : biases) ss.vbn_v[c] = b.vbn_v;
  // The sources' levels: the flip-flop's swing at this corner (what drives its D and CK in the Liberty).
  const auto& ff = biases.count("scl_dff_r") ? biases.at("scl_dff_r") : biases.begin()->second;
  ss.vswing_v = ff.vswing_v;
  ss.level_shift_v = cat.cell(kLevelShifter).family.level_shift_v;
  const sta::SdcSpec& sdc = o.timing().design;
  ss.tck_s = sdc.clock_transition_s;
  ss.tin_s = sdc.input_transition_s;
  ss.din_s = sdc.input_delay_s;
  ss.cout_f = sdc.output_load_f;
  ss.max_step_s = o.max_step_s;
  ss.stim = in.stim;
  ss.outputs = in.expected.outputs;
  ss.init = in.netlist.init;
  return ss;
}

namespace {

// The dynamic power of the check run against OpenSTA's (issue 21). Static: the supply power of the
// states the check run visits, each held as long as the Liberty's leakage_power holds a cell's inputs
// (DesignOptions::static_hold_s, decks/design_static.control); leakage_power is that quantity per cell
// state, and report_power weights it by each state's share of the time, from the duties the check run
// had. So ngspice's dynamic power is what the edges cost above the held states, the definition of the
// Liberty's internal_power plus the 1/2 C V^2 per edge OpenSTA adds as switching power.
void dynamic_power(DesignRun& r, const DesignSpiceSetup& ss, const DesignInput& in, const DesignOptions& o, double tcheck,
                   const std::string& work_dir, spice::Engine& eng) {
  const double tstatic = 2 * std::max(o.static_hold_s, tcheck);
  r.static_run = run_static_spice(eng, ss, tstatic, o.static_hold_s / 4);
  const std::string where = fmt::format("{}/design.sp [{}]", deck::decks_dir(), r.static_run.deck_name);
  const auto f = check_function(in.expected, r.static_run.samples, r.vswing_v);
  if (!f.pass)
    throw Error(3067, fmt::format("{}: at {:.1f} ps the outputs differ from the RTL ({}): its states are not the check "
                                  "run's",
                                  where, tstatic * 1e12, f.first_failure));
  r.spice_static_w = r.static_run.static_w();
  r.spice_dynamic_w = r.check_run.power_w - r.spice_static_w;

  StaInputs si;
  si.libs = {r.lib};
  si.verilog = r.verilog;
  si.spef = r.spef;
  si.top = r.top;
  si.clock = o.clock;
  si.spec = &o.timing();
  si.treport_s = tcheck;
  const std::string check_where = fmt::format("{}/design.sp [{}]", deck::decks_dir(), r.check_run.deck_name);
  r.sta_power = run_sta_power(si, pin_activities(r.net_wires, r.check_run.activity, in.stim.cycles, o.clock, check_where),
                              work_dir + "/sta_power");
  r.dynamic_power_err_pct = dynamic_err_pct(r.sta_power.dynamic_w(), r.spice_dynamic_w);
  r.static_err_pct = pct(r.sta_power.leakage_w, r.spice_static_w);
  r.power_measured = true;
}

}  // namespace

DesignRun run_design(spice::Engine& eng, const kit::Corner& corner, const cells::Catalog& cat, const DesignInput& in,
                     const std::string& lib, const DesignOptions& o, const std::string& work_dir) {
  const auto t0 = std::chrono::steady_clock::now();
  const Netlist& n = in.netlist;
  DesignRun r = time_design(corner, cat, in, lib, o, work_dir);
  SpiceNetlist sn(n, cat, r.net_wires);
  std::vector<std::string> types;
  for (auto& [c, k] : r.counts) types.push_back(c);
  const DesignSpiceSetup ss = spice_setup(corner, cat, in, sn, cell_biases(eng, corner, cat, types), o);
  r.vswing_v = ss.vswing_v;
  const PathProbe probe = probe_of(r.sta.setup, n, r.sta.log);

  // Reference CK->Q of every register at a relaxed period (D long settled), for the capture window.
  r.t_ref_s = o.t_hi_factor * r.sta.tmin_s;
  const auto ref = c2q_reference(run_design_spice(eng, ss, r.t_ref_s, std::nullopt).c2q);

  const double tcheck = o.timing().design.report_period_factor * r.sta.tmin_s;
  r.check_run = run_design_spice(eng, ss, tcheck, probe);
  const auto& run = r.check_run;
  r.function = check_function(in.expected, run.samples, r.vswing_v);
  r.capture = check_capture(run.c2q, ref, kCapturePushout);
  for (auto& p : run.path)
    if (p.delay_s > r.spice_path_s) {
      r.spice_path_s = p.delay_s;
      r.path_cycle = p.cycle;
      r.spice_path_rise = p.rise;
    }
  r.path_occurrences = static_cast<int>(run.path.size());
  r.path_measured = r.path_occurrences > 0;
  if (r.path_measured) r.path_err_pct = pct(r.sta.setup.delay_s(), r.spice_path_s);
  r.power_err_pct = pct(r.sta.power_w, run.power_w);
  r.leakage_err_pct = pct(r.sta.leakage_w, run.power_w);
  dynamic_power(r, ss, in, o, tcheck, work_dir, eng);

  if (o.fmax) {
    auto verdict = [](const FunctionCheck& f, const CaptureCheck& c) {
      return Verdict{f.pass && c.pass, !f.pass ? f.first_failure : c.first_failure};
    };
    const Verdict at_check = verdict(r.function, r.capture);
    const double t_hi = at_check.pass ? tcheck : r.t_ref_s;
    const std::string where = fmt::format("{}/design.sp [design_{}_{}]", deck::decks_dir(), n.top, corner.name);
    std::vector<double> t_lo;
    for (double k : o.t_lo_factors) t_lo.push_back(k * r.sta.tmin_s);
    auto fmax_trial = [&](double tper) {
      if (tper == tcheck) return at_check;  // that run is the check itself
      // Every trial runs the whole stimulus: the cycles that sensitise the worst path may come late
      // (adder4_reg: cycle 18 of 24; with the first 16 only, fmax came out 35 % too high).
      const auto t = run_design_spice(eng, ss, tper, std::nullopt);
      return verdict(check_function(in.expected, t.samples, r.vswing_v), check_capture(t.c2q, ref, kCapturePushout));
    };
    r.fmax = bisect_fmax(fmax_trial, t_hi, t_lo, o.fmax_rel_res, where);
    r.fmax_err_pct = pct(1.0 / r.sta.tmin_s, r.fmax->fmax_hz());
  }
  r.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return r;
}

}  // namespace ebcml::design
