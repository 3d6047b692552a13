// The timing spec (spec/timing.yaml) against what the flows write from it: OpenSTA's own SDC
// (write_sdc) of `ebcml design` and `ebcml divider`, their SPEF, the ngspice design deck and the
// divider's wire elements, at every corner of the committed samples/, and the limits of each sample
// library against the spec's rule. Every expected value is computed here from the spec's numbers (and
// the kit's LEF read here), never taken from what the flow computed; planted changes must be caught.
#include <cmath>
#include <filesystem>
#include <functional>
#include <limits>
#include <map>
#include <regex>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "cells/catalog.h"
#include "design/design_run.h"
#include "design/spice_design.h"
#include "design/spice_netlist.h"
#include "design/synth.h"
#include "divider/divider_library.h"
#include "divider/divider_netlist.h"
#include "divider/sta_divider.h"
#include "kit/corner.h"
#include "kit/kit.h"
#include "liberty/reader.h"
#include "sta/timing_spec.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;
using test::catalog;

namespace {

const std::vector<std::string> kSampleCorners = {"tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"};

const kit::Corner& corner_named(const std::string& name) {
  static auto corners = kit::load_corners(deck::project_dir() + "/corners.yaml");
  return kit::find_corner(corners, name, "corners.yaml");
}

std::string sample_lib_path(const std::string& corner) { return deck::project_dir() + "/samples/ebcml_" + corner + ".lib"; }

// What the two flows write at one corner from a spec.
struct Written {
  std::string corner;
  double tmin_ps = 0;  // the design's minimum period in OpenSTA
  std::string design_sdc, design_spef, design_deck;
  std::string divider_sdc, divider_spef, divider_wires;
};

Written write_flows(const sta::TimingSpec& spec, const std::string& corner, const std::string& tag) {
  const std::string dir = test::fresh_dir("timing-spec-" + tag + "-" + corner);
  Written w;
  w.corner = corner;
  // The design flow's steps before ngspice (design::time_design), then the deck it would run.
  design::DesignInput in;
  in.netlist = design::read_netlist(test::case_path("spec_pipeline.v"), "spec_pipeline", dir + "/read").netlist;
  in.netlist.init = {{"qa", false}, {"z", false}};
  in.stim = design::make_stimulus(in.netlist, "clk", 16);
  in.expected.outputs = {"z"};
  design::DesignOptions o;
  o.spec = &spec;
  const auto r = design::time_design(corner_named(corner), catalog(), in, sample_lib_path(corner), o, dir + "/design");
  design::SpiceNetlist sn(in.netlist, catalog(), r.net_wires);
  std::map<std::string, design::CellBias> biases;  // the wires, loads and stimulus do not depend on them
  for (auto& [cell, k] : r.counts) biases[cell] = {0.5, 0.3};
  const auto ss = design::spice_setup(corner_named(corner), catalog(), in, sn, biases, o);
  w.tmin_ps = r.sta.tmin_s * 1e12;
  w.design_sdc = read_file(r.sta.sdc);
  w.design_spef = read_file(r.spef);
  w.design_deck = design::design_deck(ss, spec.design.report_period_factor * r.sta.tmin_s, std::nullopt);
  // The divider flow's OpenSTA run, SPEF and wire elements.
  const auto d = divider::spec_divider("scl_dlatch_r", spec, corner);
  const auto lib = liberty::LibertyFile::read(sample_lib_path(corner));
  const std::string swap = dir + "/swap.lib";
  write_file_atomic(swap, divider::swap_library_text(corner, *lib.capacitance_f("scl_dlatch_r", "D"),
                                                     corner_named(corner).vdd_v));
  std::vector<divider::HandoffSetup> h;
  for (auto& l : d.latches) h.push_back({l.inst, 7e-12});
  const auto s = divider::run_sta_divider(d, {sample_lib_path(corner), swap}, h, spec, 0.0, dir + "/divider");
  w.divider_sdc = read_file(s.sdc);
  w.divider_spef = read_file(s.work_dir + "/" + d.module + ".spef");
  w.divider_wires = divider::spice_wires(d);
  return w;
}

// The project's spec and what the flows write from it, once per corner.
const Written& written(const std::string& corner) {
  static std::map<std::string, Written> cache;
  auto it = cache.find(corner);
  if (it == cache.end()) it = cache.emplace(corner, write_flows(sta::project_timing_spec(), corner, "project")).first;
  return it->second;
}

// ---- expected values, from the spec's numbers ------------------------------------------------------

struct Rc {
  double r_per_um, c_per_um_ff, via_ohm;
};
Rc rc_of(const sta::TimingSpec& spec, const std::string& corner) {
  const auto& k = spec.rc_corners.at(spec.corner_rc.at(corner));
  const auto& m = spec.layer;
  return {m.rpersq_ohm / m.width_um * k.r_scale, (m.cpersqdist_pf * m.width_um + 2 * m.edgecap_pf) * 1e3 * k.c_scale,
          spec.via.cut_ohm * k.r_scale};
}

bool close(double a, double b, double rel = 2e-5, double abs = 1e-4) {
  return std::fabs(a - b) <= std::max(abs, rel * std::fabs(b));
}

// ---- readers of what was written ------------------------------------------------------------------

std::vector<double> all_values(const std::string& text, const std::string& pattern) {
  std::vector<double> out;
  const std::regex re(pattern);
  for (auto& l : split_lines(text)) {
    std::smatch m;
    if (std::regex_search(l, m, re)) out.push_back(std::stod(m[1]));
  }
  return out;
}

struct SpefNet {
  double cap_ff = 0;
  int conns = 0;
  std::vector<double> res_ohm;
};
std::map<std::string, SpefNet> spef_nets(const std::string& spef) {
  std::map<std::string, SpefNet> nets;
  SpefNet* cur = nullptr;
  std::string section;
  static const std::regex dnet(R"(^\*D_NET (\S+) (\S+))"), res(R"(^\d+ \S+ \S+ (\S+)$)");
  for (auto& l : split_lines(spef)) {
    std::smatch m;
    if (std::regex_search(l, m, dnet)) {
      cur = &nets[m[1]];
      cur->cap_ff = std::stod(m[2]);
    } else if (l == "*CONN" || l == "*CAP" || l == "*RES" || l == "*END") {
      section = l;
    } else if (cur && section == "*CONN" && (l.rfind("*I ", 0) == 0 || l.rfind("*P ", 0) == 0)) {
      ++cur->conns;
    } else if (cur && section == "*RES" && std::regex_search(l, m, res)) {
      cur->res_ohm.push_back(std::stod(m[1]));
    }
  }
  return nets;
}

// ---- the comparison -------------------------------------------------------------------------------

using Findings = std::vector<std::string>;

void expect_value(Findings& f, const std::string& what, const std::vector<double>& got, double want) {
  if (got.empty()) f.push_back(fmt::format("{}: not written (spec {:g})", what, want));
  for (double g : got)
    if (!close(g, want)) f.push_back(fmt::format("{}: {:g}, spec {:g}", what, g, want));
}

void expect_derates(Findings& f, const std::string& what, const std::string& sdc, const sta::TimingSpec& spec) {
  for (auto& [side, want] : {std::pair{"early", spec.derate_early}, std::pair{"late", spec.derate_late}}) {
    const auto got = all_values(sdc, fmt::format(R"(^set_timing_derate .*-{} .*?([-0-9.]+)$)", side));
    // OpenSTA writes a derate only when it is not 1.0: with the spec at 1.0, none applied.
    if (want == 1.0) {
      if (!got.empty()) f.push_back(fmt::format("{}: set_timing_derate -{} {:g} applied, spec 1.0", what, side, got[0]));
    } else {
      expect_value(f, fmt::format("{} set_timing_derate -{}", what, side), got, want);
    }
  }
}

void check_design(Findings& f, const sta::TimingSpec& spec, const Written& w) {
  const std::string at = "design " + w.corner;
  const auto& s = spec.design;
  const std::string& sdc = w.design_sdc;
  expect_value(f, at + " set_clock_transition", all_values(sdc, R"(^set_clock_transition (\S+) \[get_clocks \{clk\}\])"),
               s.clock_transition_s * 1e12);
  expect_value(f, at + " clock port set_input_transition",
               all_values(sdc, R"(^set_input_transition (\S+) \[get_ports \{clk\}\])"), s.clock_transition_s * 1e12);
  expect_value(f, at + " set_input_transition", all_values(sdc, R"(^set_input_transition (\S+) \[get_ports \{a\}\])"),
               s.input_transition_s * 1e12);
  expect_value(f, at + " set_input_delay", all_values(sdc, R"(^set_input_delay (\S+) -clock \[get_clocks \{clk\}\].*\{a\})"),
               s.input_delay_s * 1e12);
  expect_value(f, at + " set_load", all_values(sdc, R"(^set_load -pin_load (\S+) \[get_ports \{z\}\])"),
               s.output_load_f * 1e15);
  if (sdc.find("set_output_delay") != std::string::npos) f.push_back(at + ": set_output_delay written, spec none");
  expect_value(f, at + " create_clock period / minimum period",
               {all_values(sdc, R"(^create_clock -name clk -period (\S+))").at(0) / w.tmin_ps}, s.report_period_factor);
  expect_derates(f, at, sdc, spec);

  // SPEF: every net C/um x (trunk + loads x per load) at the driver, each branch R/um x (trunk + per
  // load) + the vias; the deck's CW / RW elements the same on both sides of the pair.
  const Rc rc = rc_of(spec, w.corner);
  const double branch_ohm = rc.r_per_um * (spec.trunk_length_um + spec.length_per_load_um) + spec.vias_per_branch * rc.via_ohm;
  std::map<std::string, double> cap_ff;
  for (auto& [net, n] : spef_nets(w.design_spef)) {
    const int loads = n.conns - 1;
    cap_ff[net] = rc.c_per_um_ff * (spec.trunk_length_um + loads * spec.length_per_load_um);
    expect_value(f, fmt::format("{} SPEF {} cap", at, net), {n.cap_ff}, cap_ff[net]);
    expect_value(f, fmt::format("{} SPEF {} res", at, net), n.res_ohm, branch_ohm);
    if (static_cast<int>(n.res_ohm.size()) != loads) f.push_back(fmt::format("{} SPEF {}: {} resistors for {} loads", at, net, n.res_ohm.size(), loads));
  }
  if (cap_ff.size() != 6) f.push_back(fmt::format("{} SPEF: {} nets, the netlist has 6", at, cap_ff.size()));
  const std::string& deck = w.design_deck;
  for (auto& [net, c] : cap_ff) {
    expect_value(f, fmt::format("{} deck CW {}", at, net), all_values(deck, fmt::format(R"(^CW_w_{}_[PN] \S+ 0 (\S+))", net)), c * 1e-15);
    expect_value(f, fmt::format("{} deck RW {}", at, net), all_values(deck, fmt::format(R"(^RW_w_{}_\d+_[PN] \S+ \S+ (\S+))", net)),
                 branch_ohm);
  }
  expect_value(f, at + " deck output load", all_values(deck, R"(^CO_\S+ \S+ 0 (\S+))"), s.output_load_f);
  expect_value(f, at + " deck clock transition", all_values(deck, R"(tckf='(\S+)/0\.6')"), s.clock_transition_s);
  // The data input: its first edge is a ramp of tin / 0.6 centred din after a rising clock crossing
  // at (k + 1/2) tper.
  const double tper = all_values(deck, R"(^\.param tper=(\S+))").at(0);
  std::smatch m;
  static const std::regex pwl(R"(^VIN_0_P \S+ 0 PWL\(\S+ \S+ (\S+) \S+ (\S+) \S+)");
  std::string first;
  for (auto& l : split_lines(deck))
    if (l.rfind("VIN_0_P", 0) == 0) first = l;
  if (!std::regex_search(first, m, pwl)) {
    f.push_back(at + " deck: the input source has no edge in 16 cycles");
    return;
  }
  const double t1 = std::stod(m[1]), t2 = std::stod(m[2]);
  expect_value(f, at + " deck input transition", {0.6 * (t2 - t1)}, s.input_transition_s);
  expect_value(f, at + " deck input delay", {std::fmod(0.5 * (t1 + t2) - 0.5 * tper, tper)}, s.input_delay_s);
}

void check_divider(Findings& f, const sta::TimingSpec& spec, const Written& w) {
  const std::string at = "divider " + w.corner;
  const auto& s = spec.divider;
  const std::string& sdc = w.divider_sdc;
  expect_value(f, at + " set_clock_transition", all_values(sdc, R"(^set_clock_transition (\S+) \[get_clocks \{ck\}\])"),
               s.clock_transition_s * 1e12);
  expect_value(f, at + " set_load", all_values(sdc, R"(^set_load -pin_load (\S+) \[get_ports \{q4\}\])"), s.output_load_f * 1e15);
  for (auto* cmd : {"set_output_delay", "set_input_delay"})
    if (sdc.find(cmd) != std::string::npos) f.push_back(fmt::format("{}: {} written, the spec has none", at, cmd));
  expect_derates(f, at, sdc, spec);
  const Rc rc = rc_of(spec, w.corner);
  const auto nets = spef_nets(w.divider_spef);
  for (auto& [net, len_um] : spec.divider_length_um) {
    const double c_ff = rc.c_per_um_ff * len_um, r = rc.r_per_um * len_um + spec.vias_per_branch * rc.via_ohm;
    auto it = nets.find(net);
    if (it == nets.end()) {
      f.push_back(fmt::format("{} SPEF: no net {}", at, net));
      continue;
    }
    expect_value(f, fmt::format("{} SPEF {} cap", at, net), {it->second.cap_ff}, c_ff);
    expect_value(f, fmt::format("{} SPEF {} res", at, net), it->second.res_ohm, r);
    expect_value(f, fmt::format("{} wires CW {}", at, net), all_values(w.divider_wires, fmt::format(R"(^CW_{}_[PN] \S+ 0 (\S+))", net)),
                 c_ff * 1e-15);
    expect_value(f, fmt::format("{} wires RW {}", at, net), all_values(w.divider_wires, fmt::format(R"(^RW_{}_[PN] \S+ \S+ (\S+))", net)), r);
  }
  const auto co = all_values(w.divider_wires, R"(^CO_q4_[PN] \S+ 0 (\S+))");
  if (s.output_load_f > 0) expect_value(f, at + " wires output load", co, s.output_load_f);
  else if (!co.empty()) f.push_back(fmt::format("{} wires: an output load of {:g} F, spec 0", at, co[0]));
}

// Limits of one written library by the spec's rule (liberty_limits), from its own tables.
void check_limits(Findings& f, const sta::TimingSpec& spec, const std::string& lib_path) {
  const auto lib = liberty::LibertyFile::read(lib_path);
  const double tu = lib.time_unit_s(), cu = lib.cap_unit_f();
  const double inf = std::numeric_limits<double>::infinity();
  double def_tran = inf, def_cap = inf;
  auto attr = [&](const liberty::Group& g, const char* name, double unit) {
    auto v = g.attr(name);
    return v ? std::stod(*v) * unit : std::numeric_limits<double>::quiet_NaN();
  };
  for (const auto* cell : lib.library().children("cell")) {
    const std::string c = cell->args.at(0);
    std::map<std::string, double> in_top;  // input pin -> the smallest top of its arcs' transition index
    auto note = [&](const std::string& pin, double top) { in_top[pin] = std::min(in_top.count(pin) ? in_top[pin] : inf, top); };
    for (const auto* pin : cell->children("pin"))
      for (auto& t : lib.timings(c, pin->args.at(0))) {
        if (t.tables.count("cell_rise")) note(t.related_pin, t.tables.at("cell_rise").table.index_1.back());
        for (auto* k : {"rise_constraint", "fall_constraint"})
          if (t.tables.count(k)) {
            const auto& tb = t.tables.at(k).table;
            note(t.related_pin, tb.index_1.back());
            note(pin->args.at(0), tb.index_2.empty() ? tb.index_1.back() : tb.index_2.back());
          }
      }
    for (const auto* pin : cell->children("pin")) {
      const std::string p = pin->args.at(0), at = fmt::format("{}: {}/{}", lib_path, c, p);
      const double got_tran = attr(*pin, "max_transition", tu);
      if (pin->attr("direction").value_or("") == "input") {
        expect_value(f, at + " max_transition", {got_tran * 1e12}, in_top.at(p) * 1e12);
        def_tran = std::min(def_tran, in_top.at(p));
        continue;
      }
      double slew_top = inf, load_top = inf, cap = inf;
      std::vector<liberty::Table> trans;
      for (auto& t : lib.timings(c, p)) {
        if (!t.tables.count("cell_rise")) continue;
        slew_top = std::min(slew_top, t.tables.at("cell_rise").table.index_1.back());
        load_top = std::min(load_top, t.tables.at("cell_rise").table.index_2.back());
        for (auto* k : {"rise_transition", "fall_transition"})
          if (t.tables.count(k)) trans.push_back(t.tables.at(k).table);
      }
      cap = load_top;
      if (spec.lower_capacitance_to_max_transition)
        for (auto& t : trans)  // the load where a row within max_transition first crosses it
          for (size_t i = 0; i < t.index_1.size(); ++i) {
            if (t.index_1[i] > slew_top * (1 + 1e-9)) continue;
            for (size_t j = 0; j < t.values[i].size(); ++j)
              if (t.values[i][j] > slew_top) {
                const auto& x = t.index_2;
                const auto& y = t.values[i];
                cap = std::min(cap, j == 0 ? x[0] : x[j - 1] + (slew_top - y[j - 1]) / (y[j] - y[j - 1]) * (x[j] - x[j - 1]));
                break;
              }
          }
      expect_value(f, at + " max_transition", {got_tran * 1e12}, slew_top * 1e12);
      expect_value(f, at + " max_capacitance", {attr(*pin, "max_capacitance", cu) * 1e15}, cap * 1e15);
      def_tran = std::min(def_tran, slew_top);
      def_cap = std::min(def_cap, cap);
    }
  }
  expect_value(f, lib_path + " default_max_transition", {attr(lib.library(), "default_max_transition", tu) * 1e12}, def_tran * 1e12);
  expect_value(f, lib_path + " default_max_capacitance", {attr(lib.library(), "default_max_capacitance", cu) * 1e15},
               def_cap * 1e15);
}

Findings findings(const sta::TimingSpec& spec, const Written& w, const std::string& lib_path) {
  Findings f;
  check_design(f, spec, w);
  check_divider(f, spec, w);
  check_limits(f, spec, lib_path);
  return f;
}

std::string findings_text(const Findings& f) {
  std::string s;
  for (auto& l : f) s += l + "\n";
  return s;
}

}  // namespace

TEST(TimingSpec, EveryCornerPairsWithAnRcCornerOfTheKitsLef) {
  const auto& spec = sta::project_timing_spec();
  // The LEF's values for the spec's layer and via, read here from the file's text.
  const std::string lef = read_file(spec.lef_path);
  auto block = [&](const std::string& layer) {
    const auto a = lef.find("LAYER " + layer + "\n"), b = lef.find("END " + layer, a);
    EXPECT_NE(a, std::string::npos) << layer;
    return lef.substr(a, b - a);
  };
  auto value = [](const std::string& text, const std::string& key) {
    std::smatch m;
    EXPECT_TRUE(std::regex_search(text, m, std::regex("\\n\\s*" + key + "\\s+([0-9.eE+-]+)\\s*;"))) << key;
    return std::stod(m[1]);
  };
  const std::string metal = block(spec.layer.name), via = block(spec.via.name);
  EXPECT_EQ(spec.layer.width_um, value(metal, "WIDTH"));
  EXPECT_EQ(spec.layer.rpersq_ohm, value(metal, "RESISTANCE RPERSQ"));
  EXPECT_EQ(spec.layer.cpersqdist_pf, value(metal, "CAPACITANCE\\s+CPERSQDIST"));
  EXPECT_EQ(spec.layer.edgecap_pf, value(metal, "EDGECAPACITANCE"));
  EXPECT_EQ(spec.via.cut_ohm, value(via, "RESISTANCE"));
  for (auto& c : kit::load_corners(deck::project_dir() + "/corners.yaml")) {
    const auto w = spec.rc(c.name);
    const Rc want = rc_of(spec, c.name);
    EXPECT_TRUE(close(w.r_per_um_ohm, want.r_per_um)) << c.name;
    EXPECT_TRUE(close(w.c_per_um_f * 1e15, want.c_per_um_ff)) << c.name;
    EXPECT_TRUE(close(w.via_ohm, want.via_ohm)) << c.name;
  }
  // Metal2 of the kit: 0.103 / 0.20 Ohm/um, 1.81e-5 x 0.2 + 2 x 4.47e-5 pF/um (a fF per 10 um).
  EXPECT_GT(rc_of(spec, "tt_1p20V_25C").c_per_um_ff, 0.05);
  EXPECT_LT(rc_of(spec, "tt_1p20V_25C").c_per_um_ff, 0.2);
}

TEST(TimingSpec, WrittenSdcSpefDeckAndSamplesFollowTheSpec) {
  for (auto& corner : kSampleCorners) {
    const auto f = findings(sta::project_timing_spec(), written(corner), sample_lib_path(corner));
    EXPECT_TRUE(f.empty()) << findings_text(f);
  }
}

// Each planted change, to the spec or to a written library, must be caught by name.
TEST(TimingSpec, APlantedChangeToAnyValueFails) {
  const std::string corner = kSampleCorners.front();
  const auto& base = sta::project_timing_spec();
  const std::vector<std::pair<std::string, std::function<void(sta::TimingSpec&)>>> mutations = {
      {"set_clock_transition", [](sta::TimingSpec& s) { s.design.clock_transition_s += 1e-12; }},
      {"set_input_delay", [](sta::TimingSpec& s) { s.design.input_delay_s += 1e-12; }},
      {"set_load", [](sta::TimingSpec& s) { s.design.output_load_f += 1e-15; }},
      {"set_timing_derate -late", [](sta::TimingSpec& s) { s.derate_late = 1.05; }},
      {"divider " + corner + " set_clock_transition", [](sta::TimingSpec& s) { s.divider.clock_transition_s += 1e-12; }},
      {"divider " + corner + " wires output load", [](sta::TimingSpec& s) { s.divider.output_load_f = 1e-15; }},
      {"SPEF", [&](sta::TimingSpec& s) {
         s.rc_corners["hot"] = {1.2, 1.0};
         s.corner_rc[corner] = "hot";
       }}};
  for (auto& [what, mutate] : mutations) {
    sta::TimingSpec s = base;
    mutate(s);
    const auto f = findings(s, written(corner), sample_lib_path(corner));
    ASSERT_FALSE(f.empty()) << what;
    EXPECT_NE(findings_text(f).find(what), std::string::npos) << what << "\n" << findings_text(f);
  }
  // One limit of a sample library changed.
  std::string text = read_file(sample_lib_path(corner));
  const std::regex cap(R"(max_capacitance : ([0-9.]+);)");
  std::smatch m;
  ASSERT_TRUE(std::regex_search(text, m, cap));
  text.replace(m.position(1), m.length(1), fmt::format("{:g}", std::stod(m[1]) * 1.01));
  const std::string planted = test::fresh_dir("timing-spec-limit") + "/planted.lib";
  write_file_atomic(planted, text);
  const auto f = findings(base, written(corner), planted);
  EXPECT_NE(findings_text(f).find("max_capacitance"), std::string::npos) << findings_text(f);
}

// The flows read the spec: what they write from a changed spec follows it, and no longer the project's.
TEST(TimingSpec, TheFlowsWriteWhatAChangedSpecSays) {
  const std::string corner = kSampleCorners.back();
  sta::TimingSpec s = sta::project_timing_spec();
  s.design.clock_transition_s = 25e-12;
  s.design.input_transition_s = 15e-12;
  s.design.input_delay_s = 40e-12;
  s.design.output_load_f = 7e-15;
  s.divider.clock_transition_s = 30e-12;
  s.divider.output_load_f = 3e-15;
  s.derate_late = 1.05;
  s.trunk_length_um = 4;
  s.divider_length_um["q2"] = 60;
  s.rc_corners["hot"] = {1.3, 1.1};
  s.corner_rc[corner] = "hot";
  const Written w = write_flows(s, corner, "changed");
  const auto f = findings(s, w, sample_lib_path(corner));
  EXPECT_TRUE(f.empty()) << findings_text(f);
  EXPECT_FALSE(findings(sta::project_timing_spec(), w, sample_lib_path(corner)).empty());
}

TEST(TimingSpec, BadSpecIsOneNumberedLineNamingTheFile) {
  const std::string dir = test::fresh_dir("timing-spec-bad");
  const std::string good = read_file(sta::default_timing_spec_path());
  const std::string root = kit::find_kit().root;
  auto load = [&](const std::string& text, const std::vector<std::string>& corners) {
    write_file_atomic(dir + "/timing.yaml", text);
    return sta::load_timing_spec(dir + "/timing.yaml", root, corners);
  };
  EXPECT_NO_THROW(load(good, {"tt_1p20V_25C"}));
  auto expect_error = [&](const std::string& text, const std::vector<std::string>& corners, const std::string& cause) {
    try {
      load(text, corners);
      ADD_FAILURE() << "accepted: " << cause;
    } catch (const Error& e) {
      const std::string m = e.what();
      EXPECT_NE(m.find(dir + "/timing.yaml"), std::string::npos) << m;
      EXPECT_NE(m.find(cause), std::string::npos) << m;
      EXPECT_EQ(m.find('\n'), std::string::npos) << m;
    }
  };
  expect_error(good, {"nokit_corner"}, "no RC corner for corner nokit_corner");
  expect_error(std::regex_replace(good, std::regex("clock_transition_ps: 20 "), "clock_transition_ps: .inf "), {},
               "clock_transition_ps");
  expect_error(std::regex_replace(good, std::regex("output_delay: none"), "output_delay: 0"), {}, "output_delay");
  expect_error(std::regex_replace(good, std::regex("layer: Metal2"), "layer: Metal9"), {}, "no LAYER Metal9");
  expect_error(std::regex_replace(good, std::regex("ff_1p65V_m40C: typ"), "ff_1p65V_m40C: cold"), {},
               "which rc_corners does not define");
}
