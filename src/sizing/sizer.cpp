#include "sizing/sizer.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "cells/testbench.h"
#include "deck/render.h"
#include "defaults.h"
#include "kit/corner_vars.h"
#include "sizing/probe.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::sizing {

namespace {

constexpr int kMaxIterations = 25;
constexpr double kTailDensity = 15.0;      // A/m = uA/um of the NMOS tail at l_t = 0.26 um
// Start the tail below its target current: a first guess above it drives the loads and followers
// far outside their ratings before the bias loop has moved.
constexpr double kVbnMos = 0.45, kVbnNpn = 0.7;

double thermal_voltage(double temp_c) { return defaults::kBoltzmannOverCharge_VperK * (temp_c + 273.15); }

// One finger per device: the kit's pre-layout junction areas then scale smoothly with W. Rounded
// finger counts (W/2um) step the drain capacitance per width by up to a quarter where ng goes 1 -> 2
// -> 4, which the delay fit saw as +-7 % ripple in region M (measured on scl_buf_r). A cell given a
// finger width (cells::Cell::finger_w_m) gets W / finger_w_m fingers, not rounded (the kit's area
// formulas are continuous in ng), at least one.
double fingers(const cells::Cell& c, double w) { return c.finger_w_m > 0 ? std::max(1.0, w / c.finger_w_m) : 1.0; }

// State of one point between iterations: what the curves are asked for.
struct State {
  double load_u = 0;  // log of the load's aspect L/W (R_D grows with it): from the curves, then by secant
  double w_n = 0;     // pair width: first from the gm/Id curve, then by secant on the measured gain
  double prev_w_n = 0, prev_av = 0;  // the last different width and the gain it gave
  double prev_load_u = 0, prev_swing = 0;  // the last different load aspect and the swing it gave
  bool has_prev_load = false;
  double vbn = 0, vbs = 0;
  double l_cm = 0;  // level shifter: length of the common-mode resistor, by the measured shift
  bool converged = false;
};

std::string tail_expr(const cells::Cell& c, const std::string& what) {
  const std::string& t = c.tails.front();
  if (c.bipolar()) return fmt::format("@q.xdut.{}.qnpn13g2[{}]", t, what == "ids" ? "ic" : what);
  return fmt::format("@n.xdut.{}.nsg13_lv_nmos[{}]", t, what);
}

// Stack headroom of the conducting path: Vds - Vdsat of tail, lower and upper switch (MOS); for the
// bipolar latch Vce of the same devices (saturation below ~0.3 V).
std::string headroom_lines(const cells::Cell& c, const Probe& pr) {
  auto mos = [](const std::string& dev) {
    return fmt::format("@n.xdut.{0}.nsg13_lv_nmos[vds] - @n.xdut.{0}.nsg13_lv_nmos[vdss]", dev);
  };
  if (c.bipolar())  // VBIC gives no Vce: node voltages of cml_latch_*.sp (tail S, lower NS, upper Q_N)
    return "let hr_tail = v(xdut.s)\nlet hr_upper = v(q_n) - v(xdut.ns)\nlet hr_lower = v(xdut.ns) - v(xdut.s)\n";
  auto expr = [&](const std::string& dev) { return dev.empty() ? std::string("0") : mos(dev); };
  return fmt::format("let hr_tail = {}\nlet hr_upper = {}\nlet hr_lower = {}\n", expr(c.tails.front()),
                     expr(pr.upper_on), expr(pr.lower_on));
}

// The level shifter's common-mode resistor XCM (cells/scl_ls_r.sp) carries the whole Iss: its drop
// is the shift of both output levels, sized for cells.yaml level_shift_v on its own. Tied to the loads
// (l_cm = 2 l_r) the shift grows with every step the swing loop takes on R_D: at tt_1p20V_125C the
// pair then sits deeper in triode (its drains V_SWING/4 + shift below its gates at the threshold) and
// the swing tops out at 0.555 V (ideal 200 uA tail, l_r 2.4..3.3 um).
bool has_cm_resistor(const cells::Cell& c) { return c.default_params.count("l_cm") > 0; }

std::string level_shift_line(const cells::Cell& c) {
  return has_cm_resistor(c) ? "let lshift = v(sup) - v(xdut.vl)\n" : "let lshift = 0\n";
}

double min_load_u(const cells::Cell& c) {
  return c.load == "pmos" ? std::log(kLmin / kWmin) : std::log(kRppdLmin / kRppdW);
}

// (W, L) of the load for an aspect u = ln(L/W).
std::pair<double, double> load_size(const cells::Cell& c, double u) {
  double w0 = c.load == "pmos" ? kWmin : kRppdW, l0 = c.load == "pmos" ? kLmin : kRppdLmin;
  if (u >= min_load_u(c)) return {w0, w0 * std::exp(u)};
  return {l0 * std::exp(-u), l0};
}

// Table 7.1 read back from the sizes: L when the pair is minimum width (eq. 7.23a), H when the load
// is minimum length and grows in width (eq. 7.22b; rppd alike), M between.
Region region_of(const cells::Cell& c, const std::map<std::string, double>& p) {
  if (!c.bipolar() && p.at("w_n") <= kWmin * 1.0001) return Region::L;
  bool load_min = c.load == "pmos" ? p.at("l_p") <= kLmin * 1.0001 && p.at("w_p") > kWmin * 1.0001
                                   : p.at("l_r") <= kRppdLmin * 1.0001;
  return load_min ? Region::H : Region::M;
}

}  // namespace

static void read_measured(SizedPoint& o, const spice::SweepPoint& pt) {
  o.vswing_v = pt.values.at("swing");
  o.av = pt.values.at("av");
  o.iss_a = pt.values.at("itail");
  o.isf_a = pt.values.at("isf");
  o.headroom_v = {{"tail", pt.values.at("hr_tail")}, {"upper", pt.values.at("hr_upper")},
                  {"lower", pt.values.at("hr_lower")}};
  o.params["vbn"] = pt.values.at("vbn_out");
  o.params["vbs"] = pt.values.at("vbs_out");
  o.level_shift_v = pt.values.at("lshift");
}

const char* region_name(Region r) { return r == Region::L ? "L" : r == Region::M ? "M" : "H"; }

Sizer::Sizer(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell)
    : eng_(eng), corner_(corner), cell_(cell) {}

double Sizer::supply_v() const { return cell_.bipolar() ? corner_.vcc_v : corner_.vdd_v; }

const DeviceCurves& Sizer::curves(double vswing_v) {
  auto it = curves_.find(vswing_v);
  if (it == curves_.end()) it = curves_.emplace(vswing_v, measure_curves(eng_, corner_, vswing_v)).first;
  return it->second;
}

SizedPoint Sizer::bias(double iss_a) {
  // The netlist as it stands (its parameter defaults are the sized nominal point): only the tail
  // bias is solved, as a bias generator holding Iss would at this corner.
  SizedPoint o;
  o.target = {iss_a, cell_.family.vswing_v, cell_.family.av};
  o.params = cell_.default_params;
  o.params["vsw"] = cell_.family.vswing_v;
  o.params["vbn"] = cell_.bipolar() ? kVbnNpn : kVbnMos;
  o.params["vbs"] = kVbnMos;
  spice::SweepSpec spec = op_spec();
  for (auto& [k, v] : o.params) spec.columns.push_back({k, true, {v}});
  spec.columns.push_back({"iss", false, {iss_a}});
  spec.columns.push_back({"vt", false, {thermal_voltage(corner_.temp_c)}});
  auto r = eng_.sweep(spec);
  if (!r.points[0].ok) throw Error::passed(r.points[0].error);
  read_measured(o, r.points[0]);
  if (std::abs(o.iss_a / iss_a - 1) > 0.01)
    throw Error(1605, fmt::format("{}: at {} the tail reaches only {} A of Iss = {} A", cell_.netlist, corner_.name,
                            o.iss_a, iss_a));
  o.region = region_of(cell_, o.params);
  o.iterations = 1;
  return o;
}

SizedPoint Sizer::bias_for_swing(double vswing_v) {
  // Swing = Iss R_D (eq. 7.15), but a triode PMOS load's R_D rises steeply as its V_DS grows
  // (scl_dlatch_p at ss_1p08V_125C: 0.38 V at 93 uA, 1.29 V at 200 uA). Until the target is
  // bracketed, Iss is scaled by target/measured (at most 4x a step); then regula falsi (Illinois)
  // inside the bracket, which stays positive.
  constexpr int kMaxSessions = 16;
  double iss_a = cell_.family.iss_a;
  double lo_a = 0, hi_a = 0, lo_f = 0, hi_f = 0;  // Iss with the swing below / above; swing - target there
  int last_side = 0;
  SizedPoint o;
  for (int k = 1; k <= kMaxSessions; ++k) {
    o = bias(iss_a);
    o.iterations = k;
    o.target.vswing_v = vswing_v;
    const double f = o.vswing_v - vswing_v;
    if (std::abs(f / vswing_v) <= kSwingTol) return o;
    const int side = f < 0 ? -1 : 1;
    // Illinois: an end kept twice in a row has its residual halved, so the bracket closes from both sides.
    if (side == last_side) (side < 0 ? hi_f : lo_f) *= 0.5;
    (side < 0 ? lo_a : hi_a) = iss_a;
    (side < 0 ? lo_f : hi_f) = f;
    last_side = side;
    if (lo_a > 0 && hi_a > 0)
      iss_a = lo_a - lo_f * (hi_a - lo_a) / (hi_f - lo_f);
    else
      iss_a *= std::clamp(vswing_v / o.vswing_v, 0.25, 4.0);
  }
  throw Error(1606, fmt::format("{}: at {} no tail current gives a swing of {} V in {} op sessions (last: {} V at Iss = {} A)",
                          cell_.netlist, corner_.name, vswing_v, kMaxSessions, o.vswing_v, o.iss_a));
}

SizedPoint Sizer::library_bias() {
  if (!cell_.bipolar() && cell_.load == "pmos") return bias_for_swing(cell_.family.vswing_v);
  return bias(cell_.family.iss_a);
}

Limits Sizer::limits(double vswing_v, double av) { return limits(std::vector<double>{vswing_v}, av).front(); }

std::vector<Limits> Sizer::limits(const std::vector<double>& swings, double av) {
  // The curves see a lone device; the cell adds body effect, the load's conductance and the tail's
  // drain: both limits are calibrated by sizing the cell itself, all swings in one batched call.
  //  - I_HIGH (eq. 7.16): the load is minimum sized when the current asked of the curves reaches
  //    the minimum load's current; one sized point at the curve's estimate says which Iss asks that.
  //  - I_LOW (eq. 7.21): the Iss at which the pair reaches W_min. Near it W_n is not proportional
  //    to Iss (narrow-width effects, weak inversion), so a ladder of sized points around the curve's
  //    estimate brackets it, and W_n ~ Iss holds across one rung.
  constexpr int kRungs = 9;
  constexpr double kLadderLo = 0.25, kLadderHi = 8.0;
  std::vector<Target> t;
  std::vector<double> i_high_curve;
  for (double v : swings) {
    const auto& cv = curves(v);
    i_high_curve.push_back(cell_.load == "pmos" ? cv.i_high_pmos() : loglog_interp(cv.rppd_l, cv.rppd_i, kRppdLmin));
    t.push_back({i_high_curve.back(), v, av});
    if (cell_.bipolar()) continue;
    double est = 2.0 * cv.nmos_current(kWmin, 4.0 * av / v);
    for (int k = 0; k < kRungs; ++k)
      t.push_back({est * kLadderLo * std::pow(kLadderHi / kLadderLo, static_cast<double>(k) / (kRungs - 1)), v, av});
  }
  auto sized = size(t);
  std::vector<Limits> out;
  size_t at = 0;
  for (size_t s = 0; s < swings.size(); ++s) {
    Limits l;
    const auto& ph = sized[at++];
    // R_D ~ L/W and R_D = Vswing/(2 Iss) (eq. 7.15): the minimum-size load is reached at
    // Iss e^(u - u_min).
    l.i_high_a = ph.target.iss_a * std::exp(ph.load_u - min_load_u(cell_));
    if (!cell_.bipolar()) {
      std::vector<const SizedPoint*> rung;
      for (int k = 0; k < kRungs; ++k) rung.push_back(&sized[at++]);
      auto above = [](const SizedPoint* p) { return p->params.at("w_n") > kWmin * 1.0001; };
      if (above(rung.front()) || !above(rung.back()))
        throw Error(1607, fmt::format("{}: I_LOW outside {}..{} A at Vswing={} V Av={} (W_n {} .. {} m)", cell_.netlist,
                                rung.front()->target.iss_a, rung.back()->target.iss_a, swings[s], av,
                                rung.front()->params.at("w_n"), rung.back()->params.at("w_n")));
      for (int k = 1; k < kRungs; ++k) {
        if (above(rung[k])) {
          l.i_low_a = std::max(rung[k - 1]->target.iss_a, rung[k]->target.iss_a * kWmin / rung[k]->params.at("w_n"));
          break;
        }
      }
    }
    out.push_back(l);
  }
  return out;
}

spice::SweepSpec Sizer::op_spec() const {
  Probe pr = probe_for(cell_);
  std::string inputs;
  for (auto& pin : cell_.inputs) {
    if (pin == pr.pin) {
      inputs += cells::dc_driven_input(cell_, pin, "vd");
    } else {
      inputs += cells::static_input(cell_, pin, pr.held.count(pin) ? pr.held.at(pin) : 0);
    }
  }
  std::string follower = "0", follower_gm = "0";
  for (auto& t : cell_.follower_tails) {
    follower += fmt::format(" + @n.xdut.{}.nsg13_lv_nmos[ids]", t);
    follower_gm += fmt::format(" + @n.xdut.{}.nsg13_lv_nmos[gm]", t);
  }
  deck::Vars v = kit::corner_vars(corner_);
  v.insert({{"cell", cell_.name},
            {"pin", pr.pin},
            {"netlist", cell_.netlist},
            {"params", cells::param_line(cell_, supply_v())},
            {"supplies", cells::supply_lines(cell_)},
            {"inputs", inputs},
            {"instance", cells::instance_line(cell_, "XDUT")},
            // npn13G2's op from scratch fails at single biases (Newton diverges through the
            // self-heating nodes: "temperature limiting function received NaN" on cml_latch_r at
            // tt, Iss = 0.36 mA, VBN = 0.833 V; source stepping failed at ss, Iss = 0.21 mA,
            // Vswing 0.6 V). A 1 Tohm shunt on every node (2.5 pA at VCC, 1e-8 of the smallest
            // Iss) and gmin at 1e-13 S (below the default 1e-12) let both converge. MOS decks
            // unchanged.
            {"op_options", cell_.bipolar() ? " rshunt=1e12 gmin=1e-13" : ""}});
  spice::SweepSpec s;
  s.name = "size_" + cell_.name + "_" + corner_.name;
  s.base_deck = deck::render_file(deck::decks_dir() + "/size_op.sp", v);
  s.body = deck::render_file(deck::decks_dir() + "/size_op_point.control",
                             {{"tail_current", tail_expr(cell_, "ids")},
                              {"tail_gm", tail_expr(cell_, "gm")},
                              // MOS: Newton; npn: I_C = I_CS exp(V_BE/V_T) (book §1.2, eq. 1.25),
                              // exact in the log domain.
                              {"vbn_step", cell_.bipolar() ? "p_vt * ln(p_iss / itail)" : "(p_iss - itail) / gmt"},
                              {"alter_vbs", cell_.follower_tails.empty() ? "" : "alter VBS dc = $s_vbs"},
                              // Leave the bias loop once Iss (and I_SF) are met to 2e-5.
                              {"vbs_converged", cell_.follower_tails.empty()
                                                    ? "break"
                                                    : "let isf = " + follower + "\n    if abs(2 * p_iss - isf) lt 4e-5 * p_iss\n      break\n    end"},
                              // Followers: Newton for I_SF = Iss each on their tails' gm.
                              {"vbs_step", cell_.follower_tails.empty()
                                               ? ""
                                               : "let isf = " + follower + "\n"
                                                 "let gms = " + follower_gm + "\n"
                                                 "let dvs = (2 * p_iss - isf) / gms\n"
                                                 "let dvs = dvs - (dvs - 0.1) * (dvs gt 0.1) + (-0.1 - dvs) * (dvs lt -0.1)\n"
                                                 "let vsnew = $s_vbs + dvs\n"
                                                 "set s_vbs = \"$&vsnew\""},
                              {"follower_current", follower},
                              {"headroom", headroom_lines(cell_, pr) + level_shift_line(cell_)},
                              {"vout", fmt::format("v({}) - v({})", pr.out_p, pr.out_n)}});
  s.outputs = {"swing", "av", "itail", "isf", "vbn_out", "vbs_out", "hr_tail", "hr_upper", "hr_lower", "lshift"};
  return s;
}

std::vector<SizedPoint> Sizer::size(const std::vector<Target>& targets) {
  const size_t n = targets.size();
  std::vector<SizedPoint> out(n);
  std::vector<State> st(n);
  for (size_t i = 0; i < n; ++i) {
    out[i].target = targets[i];
    {
      // Rd = Vswing/(2 Iss) (eq. 7.15): the load that carries Iss at Vswing/2 on the curves.
      const auto& cv = curves(targets[i].vswing_v);
      if (cell_.load == "pmos") {
        auto [w, l] = cv.pmos_size_for(targets[i].iss_a);
        st[i].load_u = std::log(l / w);
      } else {
        double l = cv.rppd_length_for(targets[i].iss_a);
        double w = l >= kRppdLmin ? kRppdW
                                  : kRppdW * targets[i].iss_a / loglog_interp(cv.rppd_l, cv.rppd_i, kRppdLmin);
        st[i].load_u = std::log(std::max(l, kRppdLmin) / w);
      }
    }
    // eq. 2.44: Av = gm R_D with gm = (gm/Id) Iss/2 and R_D = Vswing/(2 Iss): gm/Id = 4 Av/Vswing;
    // eq. 7.23b/a: the width that gives it at Id = Iss/2, not below W_min.
    if (!cell_.bipolar())
      st[i].w_n = curves(targets[i].vswing_v).nmos_width_for(targets[i].iss_a / 2, 4.0 * targets[i].av / targets[i].vswing_v);
    st[i].vbn = cell_.bipolar() ? kVbnNpn : kVbnMos;
    st[i].vbs = kVbnMos;
  }
  spice::SweepSpec base = op_spec();
  for (int iter = 1; iter <= kMaxIterations; ++iter) {
    std::vector<size_t> todo;
    for (size_t i = 0; i < n; ++i)
      if (!st[i].converged) todo.push_back(i);
    if (todo.empty()) break;
    spice::SweepSpec spec = base;
    std::map<std::string, spice::SweepColumn> cols;
    for (size_t i : todo) {
      const Target& t = targets[i];
      std::map<std::string, double> p = cell_.default_params;
      if (cell_.bipolar()) {
        p["nx"] = p["nx_t"] = p["nx_e"] = 1;
      } else {
        p["w_n"] = st[i].w_n;
        p["l_n"] = kLmin;
        p["ng_n"] = fingers(cell_, p["w_n"]);
        p["w_t"] = std::max(kWmin, t.iss_a / kTailDensity);
        p["ng_t"] = fingers(cell_, p["w_t"]);
        if (!cell_.follower_tails.empty()) {
          // Followers at the pair's width and their tails at the main tail's: I_SF = Iss (book
          // §7.5.1 sizes W_buf/I_SF for the shift, eq. 7.44).
          p["w_sf"] = p["w_n"];
          p["ng_sf"] = p["ng_n"];
          p["w_ts"] = p["w_t"];
          p["ng_ts"] = p["ng_t"];
        }
      }
      // The aspect u = ln(L/W) maps to sizes as Table 7.1 says: minimum width and L grown above the
      // minimum-size aspect (eq. 7.22a), minimum length and W grown below it (eq. 7.22b).
      {
        auto [w, l] = load_size(cell_, st[i].load_u);
        if (cell_.load == "pmos") {
          p["w_p"] = w;
          p["l_p"] = l;
          p["ng_p"] = fingers(cell_, w);
        } else {
          p["w_r"] = w;
          p["l_r"] = l;
          if (has_cm_resistor(cell_)) {
            // Twice the load's width: the load's current density at Iss/2 (the netlist's rule); the
            // length starts at twice the load's (R_CM = R_D, a shift of V_SWING/2) and then follows
            // the measured shift.
            if (st[i].l_cm <= 0) st[i].l_cm = 2 * l;
            p["w_cm"] = 2 * w;
            p["l_cm"] = st[i].l_cm;
          }
        }
      }
      p["vsw"] = t.vswing_v;
      p["vbn"] = st[i].vbn;
      p["vbs"] = st[i].vbs;
      out[i].params = p;
      for (auto& [k, v] : p) {
        auto& c = cols[k];
        c.name = k;
        c.values.push_back(v);
      }
      // Targets of the session's bias loop (vectors only, not deck parameters).
      for (auto [k, v] : {std::pair<const char*, double>{"iss", t.iss_a}, {"vt", thermal_voltage(corner_.temp_c)}}) {
        auto& c = cols[k];
        c.name = k;
        c.alter = false;
        c.values.push_back(v);
      }
    }
    for (auto& [k, c] : cols) spec.columns.push_back(c);
    auto r = eng_.sweep(spec);
    for (size_t j = 0; j < todo.size(); ++j) {
      size_t i = todo[j];
      const auto& pt = r.points[j];
      if (!pt.ok) throw Error::passed(pt.error);
      const Target& t = targets[i];
      auto& o = out[i];
      read_measured(o, pt);
      o.iterations = iter;
      // The session's own bias loop found these: start the next outer step from them.
      st[i].vbn = o.params["vbn"];
      st[i].vbs = o.params["vbs"];
      double e_sw = o.vswing_v / t.vswing_v - 1, e_av = o.av / t.av - 1, e_i = o.iss_a / t.iss_a - 1;
      // Region L keeps W_n at W_min (eq. 7.23a): its gain is above the target by design; a bipolar
      // pair's gain is fixed by the swing (eq. 2.10): neither is a sizing target.
      bool av_free = cell_.bipolar() || o.params.at("w_n") <= kWmin * 1.0001;
      bool isf_ok = cell_.follower_tails.empty() || std::abs(o.isf_a / (2 * t.iss_a) - 1) < kIssTol;
      const double shift_v = cell_.family.level_shift_v;
      bool shift_ok = !has_cm_resistor(cell_) || std::abs(o.level_shift_v / shift_v - 1) < kSwingTol;
      if (std::abs(e_sw) < kSwingTol && (av_free || std::abs(e_av) < kAvTol) && std::abs(e_i) < kIssTol && isf_ok &&
          shift_ok) {
        st[i].converged = true;
        o.load_u = st[i].load_u;
        o.region = region_of(cell_, o.params);
        continue;
      }
      // The bias loop inside the session failed to reach Iss (a tail out of its range): the sizes
      // cannot be judged at this point.
      if (std::abs(e_i) > 0.02)
        throw Error(1608, fmt::format("{}: sizing point Iss={} Vswing={}: the tail reaches only {} A", cell_.netlist, t.iss_a,
                                t.vswing_v, o.iss_a));
      if (o.vswing_v <= 0 || o.av <= 0)
        throw Error(1609, fmt::format("{}: sizing point Iss={} Vswing={}: the cell does not switch (swing {} V, Av {})",
                                cell_.netlist, t.iss_a, t.vswing_v, o.vswing_v, o.av));
      // Common-mode resistor: R_CM ~ L at its fixed width, and its drop R_CM Iss at Iss met (above).
      if (has_cm_resistor(cell_))
        st[i].l_cm *= std::clamp(shift_v / o.level_shift_v, 1 / 1.4, 1.4);
      // Load: the swing scales with R_D ~ L/W = e^u; near minimum size the devices depart from that
      // (narrow-width effects), so the slope is measured by secant once two aspects were tried;
      // at most x1.4 a step.
      {
        double slope = 1.0;
        if (st[i].has_prev_load && std::abs(st[i].load_u - st[i].prev_load_u) > 1e-6) {
          double s_m = std::log(o.vswing_v / st[i].prev_swing) / (st[i].load_u - st[i].prev_load_u);
          if (s_m > 0.1 && s_m < 5) slope = s_m;
        }
        double step = std::clamp(std::log(t.vswing_v / o.vswing_v) / slope, -std::log(1.4), std::log(1.4));
        st[i].prev_load_u = st[i].load_u;
        st[i].prev_swing = o.vswing_v;
        st[i].has_prev_load = true;
        st[i].load_u += step;
      }
      // Pair: Av = gm R_D; the gain at the target swing (R_D corrected) is Av Vswing_t/Vswing_meas.
      // Secant in log-log on the width once two widths were measured (the curves only start it; the
      // width a gm/Id needs moves steeply near weak inversion), at most x2 a step, never below
      // W_min (eq. 7.23a).
      if (!av_free || o.av * t.vswing_v / o.vswing_v < t.av) {
        double av_now = o.av * t.vswing_v / o.vswing_v;
        double slope = 0.5;  // strong inversion: Av ~ sqrt(W)
        if (st[i].prev_w_n > 0 && std::abs(std::log(st[i].w_n / st[i].prev_w_n)) > 1e-6) {
          double s_m = std::log(av_now / st[i].prev_av) / std::log(st[i].w_n / st[i].prev_w_n);
          if (s_m > 0.05 && s_m < 2) slope = s_m;
        }
        double step = std::clamp(std::log(t.av / av_now) / slope, -std::log(2.0), std::log(2.0));
        st[i].prev_w_n = st[i].w_n;
        st[i].prev_av = av_now;
        st[i].w_n = std::max(kWmin, st[i].w_n * std::exp(step));
      }
    }
  }
  for (size_t i = 0; i < n; ++i)
    if (!st[i].converged)
      throw Error(1610, fmt::format("{}: sizing did not converge in {} op sessions at Iss={} A Vswing={} V Av={} "
                              "(last: swing {} V, Av {}, Iss {} A)",
                              cell_.netlist, kMaxIterations, targets[i].iss_a, targets[i].vswing_v, targets[i].av,
                              out[i].vswing_v, out[i].av, out[i].iss_a));
  return out;
}

}  // namespace ebcml::sizing
