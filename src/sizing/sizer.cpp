#include "sizing/sizer.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "cells/testbench.h"
#include "deck/render.h"
#include "sizing/probe.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::sizing {

namespace {

constexpr int kMaxIterations = 20;
constexpr double kFingerW = 2e-6;          // finger width of wide devices (layout-like junctions)
constexpr double kTailDensity = 15.0;      // A/m = uA/um of the NMOS tail at l_t = 0.26 um
// Start the tail below its target current: a first guess above it drives the loads and followers
// far outside their ratings before the bias loop has moved.
constexpr double kVbnMos = 0.45, kVbnNpn = 0.7;

double thermal_voltage(double temp_c) { return 8.617333262e-5 * (temp_c + 273.15); }

double fingers(double w) { return std::max(1.0, std::round(w / kFingerW)); }

// State of one point between iterations: what the curves are asked for.
struct State {
  double i_load = 0;  // current the load must carry at Vswing/2 (corrected by the measured swing)
  double gmid = 0;    // gm/Id asked of the pair (corrected by the measured gain)
  double vbn = 0, vbs = 0;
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

}  // namespace

const char* region_name(Region r) { return r == Region::L ? "L" : r == Region::M ? "M" : "H"; }

Sizer::Sizer(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell)
    : eng_(eng), corner_(corner), cell_(cell) {}

double Sizer::supply_v() const { return cell_.bipolar() ? corner_.vcc_v : corner_.vdd_v; }

const DeviceCurves& Sizer::curves(double vswing_v) {
  auto it = curves_.find(vswing_v);
  if (it == curves_.end()) it = curves_.emplace(vswing_v, measure_curves(eng_, corner_, vswing_v)).first;
  return it->second;
}

Limits Sizer::limits(double vswing_v, double av) {
  const auto& cv = curves(vswing_v);
  Limits l;
  if (!cell_.bipolar()) l.i_low_a = 2.0 * cv.nmos_current(kWmin, 4.0 * av / vswing_v);  // eq. 7.21, Id = Iss/2
  l.i_high_a = cell_.load == "pmos" ? cv.i_high_pmos()                                 // eq. 7.16
                                    : loglog_interp(cv.rppd_l, cv.rppd_i, kRppdLmin);
  return l;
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
  std::string follower = "0";
  for (auto& t : cell_.follower_tails)
    follower += fmt::format(" + @n.xdut.{}.nsg13_lv_nmos[ids]", t);
  deck::Vars v = {{"cell", cell_.name},
                  {"pin", pr.pin},
                  {"models", kit::model_lines(corner_)},
                  {"netlist", cell_.netlist},
                  {"params", cells::param_line(cell_, supply_v())},
                  {"supplies", cells::supply_lines(cell_)},
                  {"inputs", inputs},
                  {"instance", cells::instance_line(cell_, "XDUT")}};
  spice::SweepSpec s;
  s.name = "size_" + cell_.name + "_" + corner_.name;
  s.base_deck = deck::render_file(deck::decks_dir() + "/size_op.sp", v);
  s.body = deck::render_file(deck::decks_dir() + "/size_op_point.control",
                             {{"tail_current", tail_expr(cell_, "ids")},
                              {"tail_gm", tail_expr(cell_, "gm")},
                              {"follower_current", follower},
                              {"headroom", headroom_lines(cell_, pr)},
                              {"vout", fmt::format("v({}) - v({})", pr.out_p, pr.out_n)}});
  s.outputs = {"swing", "av", "itail", "gmt", "isf", "hr_tail", "hr_upper", "hr_lower"};
  return s;
}

std::vector<SizedPoint> Sizer::size(const std::vector<Target>& targets) {
  const size_t n = targets.size();
  std::vector<SizedPoint> out(n);
  std::vector<State> st(n);
  for (size_t i = 0; i < n; ++i) {
    out[i].target = targets[i];
    st[i].i_load = targets[i].iss_a;
    st[i].gmid = 4.0 * targets[i].av / targets[i].vswing_v;  // eq. 2.44: Av = gm R_D, gm = (gm/Id) Iss/2
    st[i].vbn = cell_.bipolar() ? kVbnNpn : kVbnMos;
    st[i].vbs = kVbnMos;
    Limits lim = limits(targets[i].vswing_v, targets[i].av);
    out[i].region = targets[i].iss_a < lim.i_low_a ? Region::L : targets[i].iss_a <= lim.i_high_a ? Region::M : Region::H;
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
      const auto& cv = curves(t.vswing_v);
      std::map<std::string, double> p = cell_.default_params;
      if (cell_.bipolar()) {
        p["nx"] = p["nx_t"] = p["nx_e"] = 1;
      } else {
        // eq. 7.23a/b: L_n minimum, W_n from the gm/Id the gain needs at Id = Iss/2.
        p["w_n"] = cv.nmos_width_for(t.iss_a / 2, st[i].gmid);
        p["l_n"] = kLmin;
        p["ng_n"] = fingers(p["w_n"]);
        p["w_t"] = std::max(kWmin, t.iss_a / kTailDensity);
        p["ng_t"] = fingers(p["w_t"]);
        if (!cell_.follower_tails.empty()) {
          // Followers at the pair's width and their tails at the main tail's: I_SF = Iss (book
          // §7.5.1 sizes W_buf/I_SF for the shift, eq. 7.44).
          p["w_sf"] = p["w_n"];
          p["ng_sf"] = p["ng_n"];
          p["w_ts"] = p["w_t"];
          p["ng_ts"] = p["ng_t"];
        }
      }
      if (cell_.load == "pmos") {
        auto [w, l] = cv.pmos_size_for(st[i].i_load);
        p["w_p"] = w;
        p["l_p"] = l;
        p["ng_p"] = fingers(w);
      } else {
        // Like the PMOS of eq. 7.22a/b: the length carries R_D down to the kit's minimum, then the
        // width grows (R ~ 1/W at fixed length).
        double l = cv.rppd_length_for(st[i].i_load);
        p["l_r"] = std::max(l, kRppdLmin);
        p["w_r"] = l >= kRppdLmin ? kRppdW : kRppdW * st[i].i_load / loglog_interp(cv.rppd_l, cv.rppd_i, kRppdLmin);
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
    }
    for (auto& [k, c] : cols) spec.columns.push_back(c);
    auto r = eng_.sweep(spec);
    for (size_t j = 0; j < todo.size(); ++j) {
      size_t i = todo[j];
      const auto& pt = r.points[j];
      if (!pt.ok) throw Error(pt.error);
      const Target& t = targets[i];
      auto& o = out[i];
      o.vswing_v = pt.values.at("swing");
      o.av = pt.values.at("av");
      o.iss_a = pt.values.at("itail");
      o.isf_a = pt.values.at("isf");
      o.headroom_v = {{"tail", pt.values.at("hr_tail")}, {"upper", pt.values.at("hr_upper")},
                      {"lower", pt.values.at("hr_lower")}};
      o.iterations = iter;
      double gmt = pt.values.at("gmt");
      double e_sw = o.vswing_v / t.vswing_v - 1, e_av = o.av / t.av - 1, e_i = o.iss_a / t.iss_a - 1;
      // Region L keeps W_n at W_min (eq. 7.23a): its gain is above the target by design; a bipolar
      // pair's gain is fixed by the swing (eq. 2.10): neither is a sizing target.
      bool av_free = cell_.bipolar() || o.params.at("w_n") <= kWmin * 1.0001;
      bool isf_ok = cell_.follower_tails.empty() || std::abs(o.isf_a / (2 * t.iss_a) - 1) < kIssTol;
      if (std::abs(e_sw) < kSwingTol && (av_free || std::abs(e_av) < kAvTol) && std::abs(e_i) < kIssTol && isf_ok) {
        st[i].converged = true;
        continue;
      }
      if (o.vswing_v <= 0 || o.av <= 0 || gmt <= 0)
        throw Error(fmt::format("{}: sizing point Iss={} Vswing={}: the cell does not switch (swing {} V, Av {})",
                                cell_.netlist, t.iss_a, t.vswing_v, o.vswing_v, o.av));
      // Tail: Newton on its gate voltage, at most 0.1 V a step; on a base voltage in the log domain,
      // I_C = I_CS exp(V_BE/V_T) (book §1.2, eq. 1.25), exact for the exponential.
      double step = cell_.bipolar() ? thermal_voltage(corner_.temp_c) * std::log(t.iss_a / std::max(o.iss_a, 1e-15))
                                    : (t.iss_a - o.iss_a) / gmt;
      st[i].vbn += std::clamp(step, -0.1, 0.1);
      if (!cell_.follower_tails.empty()) {
        double isf_each = o.isf_a / 2;
        st[i].vbs += std::clamp((t.iss_a - isf_each) / (10.0 * std::max(isf_each, 1e-9)), -0.1, 0.1);
      }
      // Swing and gain measured at a wrong Iss say little about the sizes: correct the bias first.
      if (std::abs(e_i) > 0.02) continue;
      // Load: the swing scales with the load's resistance, R = (Vswing/2)/i_load.
      st[i].i_load *= std::clamp(o.vswing_v / t.vswing_v, 0.7, 1.4);
      // Pair: Av = gm R_D; after the load correction R_D moves by Vswing_t/Vswing_meas. Damped
      // (square root) because the width asked for a gm/Id moves steeply near weak inversion.
      double k_av = std::clamp(t.av * o.vswing_v / (o.av * t.vswing_v), 0.6, 1.6);
      if (!av_free) st[i].gmid *= std::abs(k_av - 1) < 0.05 ? k_av : std::sqrt(k_av);
    }
  }
  for (size_t i = 0; i < n; ++i)
    if (!st[i].converged)
      throw Error(fmt::format("{}: sizing did not converge in {} op sessions at Iss={} A Vswing={} V Av={} "
                              "(last: swing {} V, Av {}, Iss {} A)",
                              cell_.netlist, kMaxIterations, targets[i].iss_a, targets[i].vswing_v, targets[i].av,
                              out[i].vswing_v, out[i].av, out[i].iss_a));
  return out;
}

}  // namespace ebcml::sizing
