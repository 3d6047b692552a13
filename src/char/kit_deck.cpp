#include "char/kit_deck.h"

#include <algorithm>

#include <fmt/format.h>

#include "char/seq_layout.h"
#include "char/stimulus.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

namespace {

constexpr double kT0 = 20e-12;          // first edge ramp starts here (after the DC point)
constexpr double kRampFraction = 0.6;   // 20-80 % of a linear ramp

void add_setup(KitTopology& t, const std::vector<KitEdge>& edges) {
  for (auto& e : edges) t.edges.push_back({e.pin, e.to, KitDeckEdge::Ramp::Fast, false, -1});
}

double settle_setup(double cl, const CharOptions& o) { return o.settle_s + o.seq_settle_ohm * cl; }
double settle_meas(double cl, const CharOptions& o) { return o.settle_s + o.settle_ohm * cl; }

}  // namespace

KitTopology kit_delay_topology(const KitLogic& m, const std::vector<KitDelayTest>& tests) {
  KitTopology t;
  if (tests.empty()) throw Error(2231, "internal: delay topology without tests");
  t.start = tests.front().seq.start;
  for (size_t j = 0; j < tests.size(); ++j) {
    const auto& x = tests[j];
    add_setup(t, x.seq.setup);
    if (m.has_three_state() && (x.from == Logic::Z || x.to == Logic::Z)) {
      // A disable is read with the output held at the other rail, from half a settle time before
      // the test edge (kit_options.h); an enable needs none: the load holds the floating level.
      const bool dis = x.to == Logic::Z;
      t.pull[x.output].push_back({t.edges.size(), x.from != Logic::L1, dis});
    }
    t.edges.push_back({x.edge.pin, x.edge.to, KitDeckEdge::Ramp::Related, false, static_cast<int>(j)});
  }
  return t;
}

KitTopology kit_check_topology(const KitLogic& /*m*/, const KitCheckPlan& c) {
  KitTopology t;
  t.start = c.seq.start;
  add_setup(t, c.seq.setup);
  t.pulse = c.kind == KitCheckKind::Pulse;
  t.related = static_cast<int>(t.edges.size());
  t.edges.push_back({c.related.pin, c.related.to, t.pulse ? KitDeckEdge::Ramp::Constrained : KitDeckEdge::Ramp::Related,
                     false, -1});
  t.constrained = static_cast<int>(t.edges.size());
  t.edges.push_back({c.constrained.pin, c.constrained.to, KitDeckEdge::Ramp::Constrained, true, -1});
  return t;
}

KitTimes kit_delay_times(const KitTopology& t, double tin, double cl, const CharOptions& o) {
  KitTimes x;
  // With a held three-state output, room before the first edge for the hold to settle.
  double now = kT0 + (t.pull.empty() ? 0.0 : settle_setup(cl, o));
  x.tpre = settle_setup(cl, o);
  const double f_in = tin / kRampFraction;
  for (auto& e : t.edges) {
    const double ramp = e.ramp == KitDeckEdge::Ramp::Fast ? kFastEdge_s : f_in;
    const double centre = now + ramp / 2;
    const double gap = e.test >= 0 ? settle_meas(cl, o) : settle_setup(cl, o);
    x.te.push_back(centre);
    x.tf.push_back(ramp);
    now = centre + ramp / 2 + gap;
    if (e.test >= 0) {
      x.tb.push_back(centre - ramp / 2);
      // (not on the ramp's own corner: a breakpoint's first point is the least accurate)
      x.th.push_back(centre - ramp / 2 - x.tpre / 4);
      x.tw.push_back(now - 2e-12);
      x.ts.push_back(now - 2e-12 - gap / 4);
    }
  }
  x.tend = now;
  x.tstep = std::clamp(std::max(tin, o.step_ohm * cl) / 40.0, o.min_step_s, o.max_step_s);
  return x;
}

KitTimes kit_check_times(const KitTopology& t, const KitCheckPlan& c, double t_rel, double t_con, double cl,
                         const CharOptions& o) {
  KitTimes x;
  double now = kT0;
  const double su = settle_setup(cl, o);
  for (int k = 0; k < t.related; ++k) {
    const double centre = now + kFastEdge_s / 2;
    x.te.push_back(centre);
    x.tf.push_back(kFastEdge_s);
    now = centre + kFastEdge_s / 2 + su;
  }
  x.tb_block = now;
  const double fc = t_con / kRampFraction, fr = (t.pulse ? t_con : t_rel) / kRampFraction;
  if (c.kind == KitCheckKind::Pulse) {
    // Pulse edges centred tp and tp + x: x >= the full ramp keeps each ramp whole (a pulse reaches
    // the rail); far passing is a settle time beyond that.
    const double tp = now + fc / 2;
    const double far = fc + su;
    x.te.push_back(tp);
    x.tf.push_back(fc);
    x.te.push_back(tp);
    x.tf.push_back(fc);
    x.pass_far_ps = far * 1e12;
    x.fail_far_ps = fc * 1e12;
    x.tend = tp + far + fc / 2 + settle_meas(cl, o);
  } else {
    // Offsets up to a settle time beyond both ramps lie on the safe side of any boundary.
    const double span = fc / 2 + fr / 2 + su;
    const double tr = now + fc / 2 + span;
    x.te.push_back(tr);
    x.tf.push_back(fr);
    x.te.push_back(tr);
    x.tf.push_back(fc);
    const bool setup = c.kind == KitCheckKind::Setup;
    x.pass_far_ps = (setup ? -span : span) * 1e12;
    x.fail_far_ps = -x.pass_far_ps;
    x.tend = tr + span + fc / 2 + settle_meas(cl, o);
  }
  x.tstep = std::clamp(std::min(t_rel, t_con) * o.constraint_step_fraction, o.min_step_s, o.max_step_s);
  return x;
}

std::string kit_base_deck(const cells::CellSpec& c, const KitLogic& m, const KitTopology& t, const deck::Vars& corner_vars,
                          double vdd, double rpull_ohm, const std::string& title) {
  deck::Vars v = corner_vars;
  v["cell"] = c.name;
  v["title"] = title;
  v["netlist"] = c.netlist;
  v["subckt"] = c.subckt;
  v["ports"] = port_list(c);
  v["supplies"] = supply_lines(c);
  std::string params;
  for (size_t k = 0; k < t.edges.size(); ++k) params += fmt::format(" te{0}={1}n tf{0}=20p", k, k + 1);
  if (!t.pull.empty()) params += " tpre=100p";
  v["params"] = params;
  // One source per input: its start level, then a ramp per edge.
  std::string src;
  for (auto& pin : m.inputs()) {
    bool level = m.bit(t.start, pin);
    std::string pwl = fmt::format("0 {}", format_double(level ? vdd : 0.0));
    for (size_t k = 0; k < t.edges.size(); ++k) {
      const auto& e = t.edges[k];
      if (e.pin != pin) continue;
      if (e.to == level) throw Error(2232, fmt::format("{}: cell {}: edge {} of {} does not change its level", c.netlist, c.name, k, pin));
      const std::string off = e.moves ? "+toff" : "";
      pwl += fmt::format(" {{te{0}{1}-tf{0}/2}} {2} {{te{0}{1}+tf{0}/2}} {3}", k, off, format_double(level ? vdd : 0.0),
                         format_double(e.to ? vdd : 0.0));
      level = e.to;
    }
    src += fmt::format("VIN_{0} {0} 0 pwl({1})\n", pin, pwl);
  }
  v["sources"] = src;
  v["loads"] = load_lines(c, "cl");
  std::string pull;
  for (auto& [out, steps] : t.pull) {
    // A disable test holds the output at the other rail through a resistor to a level source (a
    // linear element: its current, read by the 0 V source VPM, is solved exactly). The level flips
    // tpre (the settle time after the last setup edge) before each disable test's edge starts. Enable tests need no hold.
    bool any = false;
    for (auto& st : steps) any = any || st.on;
    if (!any) continue;
    std::string lv = fmt::format("0 {}", format_double(steps.front().level ? vdd : 0.0));
    bool level = steps.front().level;
    for (auto& st : steps) {
      if (!st.on || st.level == level) continue;
      lv += fmt::format(" {{te{0}-tf{0}/2-tpre}} {1} {{te{0}-tf{0}/2-tpre+1p}} {2}", st.edge,
                        format_double(level ? vdd : 0.0), format_double(st.level ? vdd : 0.0));
      level = st.level;
    }
    pull += fmt::format("VPULL_{0} ebc_pull_{0} 0 pwl({1})\nVPM_{0} {0} ebc_pm_{0} 0\nRPULL_{0} ebc_pm_{0} ebc_pull_{0} {2}\n",
                        out, lv, format_double(rpull_ohm));
  }
  v["pull"] = pull;
  return deck::render_file(deck::decks_dir() + "/kit_seq.sp", v);
}

std::string kit_alter_lines(const KitTimes& x, double cl) {
  std::string s;
  for (size_t k = 0; k < x.te.size(); ++k)
    s += fmt::format("alterparam te{0} = {1}\nalterparam tf{0} = {2}\n", k, format_double(x.te[k]), format_double(x.tf[k]));
  s += fmt::format("alterparam cl = {}\n", format_double(cl));
  return s;
}

}  // namespace ebcml::chr
