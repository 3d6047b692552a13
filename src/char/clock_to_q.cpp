#include "char/clock_to_q.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "char/seq_layout.h"
#include "char/stimulus.h"
#include "char/sweep_retry.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

namespace {

std::string tag_safe(const std::string& s) {
  std::string t;
  for (char ch : s) t += std::isalnum(static_cast<unsigned char>(ch)) ? ch : '_';
  return t;
}

}  // namespace

std::map<std::string, ArcMeasurement> clock_to_q_tables(const cells::CellSpec& c, const CharOptions& o) {
  liberty::Table t;
  t.index_1 = o.transitions_s;
  t.index_2 = o.loads_f;
  t.values.assign(o.transitions_s.size(), std::vector<double>(o.loads_f.size(), 0.0));
  std::map<std::string, ArcMeasurement> out;
  for (auto& p : c.pins)
    if (!p.input) {
      ArcMeasurement& m = out[p.name];
      m.cell_rise = m.cell_fall = m.rise_transition = m.fall_transition = t;
      m.input_at_cross.rise_v = m.input_at_cross.fall_v = m.rise_energy = m.fall_energy = t;
    }
  return out;
}

liberty::TimingArc clock_to_q_arc(const cells::CellSpec& c, const ArcMeasurement& m) {
  liberty::TimingArc a;
  a.related_pin = c.clock_pin;
  a.timing_type = "rising_edge";
  a.timing_sense = "non_unate";
  a.cell_rise = m.cell_rise;
  a.cell_fall = m.cell_fall;
  a.rise_transition = m.rise_transition;
  a.fall_transition = m.fall_transition;
  return a;
}

std::map<std::string, std::vector<PointEdges>> measure_clock_to_q_points(spice::Engine& eng, const cells::CellSpec& c,
                                                                         const CharOptions& o,
                                                                         const std::vector<ArcPoint>& points,
                                                                         const std::string& name) {
  const bool latch = clock_polarity(c).l0;
  deck::Vars v = seq_deck_vars(c, o, latch ? "enable to output" : "clock to output");
  // Run 1 stores 1, run 2 stores 0. A flip-flop changes state at the capture edge tc1 (data da=db
  // before it, dc from far ahead of it); a latch at its opening edge tr0 (data db set while closed).
  const char* r1 = latch ? "011" : "001";
  const char* r2 = latch ? "100" : "110";
  v["run1"] = "1";
  v["run2"] = "0";
  v["r1_da"] = std::string(1, r1[0]);
  v["r1_db"] = std::string(1, r1[1]);
  v["r1_dc"] = std::string(1, r1[2]);
  v["r2_da"] = std::string(1, r2[0]);
  v["r2_db"] = std::string(1, r2[1]);
  v["r2_dc"] = std::string(1, r2[2]);
  v["supply_power"] = supply_power_expr(c);
  const std::string frag = deck::decks_dir() + "/clock_to_q_output.control";
  const std::string pub = deck::decks_dir() + "/clock_to_q_publish.control";
  std::vector<std::string> outs;
  std::string m1, m2, publish;
  std::vector<std::string> outputs;
  for (auto& p : c.pins) {
    if (p.input) continue;
    outs.push_back(p.name);
    auto nodes_v = v;
    auto op = c.pin(p.name);
    // Output nodes as in every deck: the pair, or the node and its mid-level reference.
    nodes_v["q_p"] = op.node_p;
    nodes_v["q_n"] = op.differential ? op.node_n : "ebc_ref_" + op.name;
    for (int run = 1; run <= 2; ++run) {
      nodes_v["tag"] = fmt::format("r{}_{}", run, tag_safe(p.name));
      (run == 1 ? m1 : m2) += deck::render_file(frag, nodes_v);
      publish += deck::render_file(pub, nodes_v);
      for (const char* k : {"o0", "o1", "e", "w", "d", "s", "c", "g", "pa", "pb"})
        outputs.push_back(fmt::format("ebc_{}_{}", k, nodes_v["tag"]));
    }
  }
  v["measure_run1"] = m1;
  v["measure_run2"] = m2;
  v["publish"] = publish;

  const std::string tpl = deck::decks_dir() + "/constraint.sp";
  spice::SweepSpec spec;
  spec.name = fmt::format("{}_{}", name, c.name);
  spec.base_deck = deck::render_file(tpl, v);
  spec.body = deck::render_file(deck::decks_dir() + "/clock_to_q.control", v);
  spec.outputs = outputs;
  const double tdat = o.transitions_s.front();
  std::map<std::string, spice::SweepColumn> cols;
  const std::vector<std::string> alter = {"tck", "tdat", "cl", "tc0", "tr0", "trf", "tmid", "tc1", "tend", "tstep"};
  const std::vector<std::string> plain = {"toff_ps", "tedge", "tsettle"};
  std::vector<SeqLayout> layouts;
  for (auto& pt : points) {
    const double tck = pt.tin_s, cl = pt.cl_f;
    SeqLayout l = seq_layout(tck, tdat, cl, latch, o);
    l.tstep *= pt.step_scale;
    layouts.push_back(l);
    // The data's third level equals its second in both runs (it moves at tmid). A flip-flop's data
    // edge at tc1 + toff is the far-ahead capture data (toff = -span); a latch has no edge there, yet
    // the source still has its corners. At -span they fell on the opening edge's corners: the data
    // ramp starts at tc1 - span - tdat/1.2 = tr0 + tck/1.2 - tdat/0.6, which is the clock's ramp
    // start tr0 - tck/1.2 whenever tdat = tck; computed along two paths the two breakpoints lay
    // 2e-25 s apart, and ngspice gave up there (cml_latch_p at ss_1p08V_125C, 5 ps clock: "timestep
    // too small" at 1.04e-9 s on the tail's collector). After the closing edge (+span) those corners
    // lie a settle time from any clock corner.
    const double toff = latch ? l.span : -l.span;
    std::map<std::string, double> x = {{"tck", tck}, {"tdat", tdat}, {"cl", cl}, {"tc0", l.tc0}, {"tr0", l.tr0},
                                       {"trf", l.trf}, {"tmid", l.tmid}, {"tc1", l.tc1}, {"tend", l.tend},
                                       {"tstep", l.tstep}, {"toff_ps", toff * 1e12},
                                       {"tedge", latch ? l.tr0 : l.tc1}, {"tsettle", l.tend - l.settle / 4}};
    for (auto& [k, val] : x) cols[k].values.push_back(val);
  }
  for (auto& n : alter) spec.columns.push_back({n, true, cols[n].values});
  for (auto& n : plain) spec.columns.push_back({n, false, cols[n].values});
  auto res = sweep_with_step_retry(eng, spec);

  std::map<std::string, std::vector<PointEdges>> out;
  for (auto& o_ : outs) out[o_].resize(points.size());
  for (size_t j = 0; j < points.size(); ++j) {
    const auto& p = res.points[j];
    const std::string where = fmt::format("{} [{}]: point {} ({})", tpl, spec.name, j, spice::point_label(spec, j));
    if (!p.ok) throw Error::passed(p.error);
    for (auto& outp : outs) {
      const cells::PinSpec& op = c.pin(outp);
      const double nominal = (c.out_levels.high_v - c.out_levels.low_v) * (op.differential ? 2.0 : 1.0);
      const bool follows = output_follows_state(c, outp);
      PointEdges& pe = out[outp][j];
      for (int run = 1; run <= 2; ++run) {
        const std::string tag = fmt::format("r{}_{}", run, tag_safe(outp));
        const std::string other = fmt::format("r{}_{}", 3 - run, tag_safe(outp));
        double o0 = spice::point_value(p, "ebc_o0_" + tag, where), o1 = spice::point_value(p, "ebc_o1_" + tag, where);
        double sw = o1 - o0;
        bool stored = run == 1;
        bool expect_rise = stored == follows;
        if (std::abs(sw) < 0.3 * nominal || (sw > 0) != expect_rise)
          throw Error(2209, fmt::format("{}: output {} went {} -> {} V on storing {}, expected a full {}", where, outp,
                                  format_double(o0), format_double(o1), stored ? 1 : 0, expect_rise ? "rise" : "fall"));
        // Settled at the end of this run and before the edge (no move by 1 % of the swing over the last
        // quarter settle time), and before the edge in the state the other run ends in. That level may
        // differ from the other run's end by a few %: a current-mode latch holds with its cross-coupled
        // pair, whose gain of ~2 does not steer all of Iss, while its data pair drives the level
        // (measured: 2.1 % of the swing on scl_dff_r at ss_1p08V_125C); 10 % still rules out a wrong state.
        const double e = spice::point_value(p, "ebc_e_" + tag, where), w = spice::point_value(p, "ebc_w_" + tag, where),
                     other_end = spice::point_value(p, "ebc_o1_" + other, where);
        if (std::abs(o1 - e) > 0.01 * std::abs(sw) || std::abs(o0 - w) > 0.01 * std::abs(sw) ||
            std::abs(o0 - other_end) > 0.1 * std::abs(sw))
          throw Error(2210, fmt::format("{}: output {} has not settled (before the edge {} V, a quarter settle time earlier "
                                  "{} V, the other run's end {} V; at the end {} V, a quarter settle time earlier {} V)",
                                  where, outp, format_double(o0), format_double(w), format_double(other_end),
                                  format_double(o1), format_double(e)));
        double d = spice::point_value(p, "ebc_d_" + tag, where), s = spice::point_value(p, "ebc_s_" + tag, where);
        const double lv = spice::point_value(p, "ebc_c_" + tag, where);
        // Energy above the static power over [tb, tb + ramp + settle]: the level before the edge draws
        // pa until the output crosses (tb + ramp/2 + d), the new level pb after.
        const double ramp = points[j].tin_s / 0.6, span = ramp + layouts[j].settle;
        const double tx = std::clamp(1e-12 + ramp / 2 + d, 0.0, span);
        const double en = spice::point_value(p, "ebc_g_" + tag, where) - spice::point_value(p, "ebc_pa_" + tag, where) * tx -
                          spice::point_value(p, "ebc_pb_" + tag, where) * (span - tx);
        if (expect_rise) {
          pe.cell_rise = d;
          pe.rise_transition = s;
          pe.rise_v = lv;
          pe.rise_energy = en;
        } else {
          pe.cell_fall = d;
          pe.fall_transition = s;
          pe.fall_v = lv;
          pe.fall_energy = en;
        }
      }
    }
  }
  return out;
}

void measure_clock_to_q_row(spice::Engine& eng, const cells::CellSpec& c, const CharOptions& o, size_t row,
                            std::map<std::string, ArcMeasurement>& tables) {
  std::vector<ArcPoint> pts;
  for (double cl : o.loads_f) pts.push_back({o.transitions_s.at(row), cl, 1.0});
  auto res = measure_clock_to_q_points(eng, c, o, pts, fmt::format("clock_to_q_{}", row));
  for (auto& [out, edges] : res)
    for (size_t j = 0; j < edges.size(); ++j) set_edges(tables.at(out), row, j, edges[j]);
}

}  // namespace ebcml::chr
