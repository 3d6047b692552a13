#include "char/tran_arc.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "char/arc_plan.h"
#include "char/stimulus.h"
#include "char/sweep_retry.h"
#include "kit/corner_vars.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

namespace {

constexpr double kT1 = 20e-12;        // first input ramp starts here (after the DC point)
constexpr double kRampFraction = 0.6;  // 20-80 % of a linear ramp; the decks hold the same 0.6

liberty::Table empty_table(const CharOptions& o) {
  liberty::Table t;
  t.index_1 = o.transitions_s;
  t.index_2 = o.loads_f;
  t.values.assign(o.transitions_s.size(), std::vector<double>(o.loads_f.size(), 0.0));
  return t;
}

}  // namespace

double max_step(double tin, double cl, const CharOptions& o) {
  return std::clamp(std::max(tin, o.step_ohm * cl) / 40.0, o.min_step_s, o.max_step_s);
}

void keep_worst(PointEdges& into, const PointEdges& other) {
  if (other.cell_rise > into.cell_rise) {
    into.cell_rise = other.cell_rise;
    into.rise_v = other.rise_v;
  }
  if (other.cell_fall > into.cell_fall) {
    into.cell_fall = other.cell_fall;
    into.fall_v = other.fall_v;
  }
  into.rise_transition = std::max(into.rise_transition, other.rise_transition);
  into.fall_transition = std::max(into.fall_transition, other.fall_transition);
  into.rise_energy = std::max(into.rise_energy, other.rise_energy);
  into.fall_energy = std::max(into.fall_energy, other.fall_energy);
}

namespace {

PointEdges edges_at(const ArcMeasurement& m, size_t i, size_t j) {
  PointEdges e;
  e.cell_rise = m.cell_rise.values[i][j];
  e.cell_fall = m.cell_fall.values[i][j];
  e.rise_transition = m.rise_transition.values[i][j];
  e.fall_transition = m.fall_transition.values[i][j];
  e.rise_v = m.input_at_cross.rise_v.values[i][j];
  e.fall_v = m.input_at_cross.fall_v.values[i][j];
  e.rise_energy = m.rise_energy.values[i][j];
  e.fall_energy = m.fall_energy.values[i][j];
  return e;
}

}  // namespace

void set_edges(ArcMeasurement& m, size_t i, size_t j, const PointEdges& e) {
  m.cell_rise.values[i][j] = e.cell_rise;
  m.cell_fall.values[i][j] = e.cell_fall;
  m.rise_transition.values[i][j] = e.rise_transition;
  m.fall_transition.values[i][j] = e.fall_transition;
  m.input_at_cross.rise_v.values[i][j] = e.rise_v;
  m.input_at_cross.fall_v.values[i][j] = e.fall_v;
  m.rise_energy.values[i][j] = e.rise_energy;
  m.fall_energy.values[i][j] = e.fall_energy;
}

void keep_worst(ArcMeasurement& into, const ArcMeasurement& other) {
  for (size_t i = 0; i < into.cell_rise.values.size(); ++i)
    for (size_t j = 0; j < into.cell_rise.values[i].size(); ++j) {
      PointEdges e = edges_at(into, i, j);
      keep_worst(e, edges_at(other, i, j));
      set_edges(into, i, j, e);
    }
}

std::vector<ArcPoint> grid_points(const CharOptions& o, double step_scale) {
  std::vector<ArcPoint> pts;
  for (double t : o.transitions_s)
    for (double l : o.loads_f) pts.push_back({t, l, step_scale});
  return pts;
}

spice::SweepSpec tran_arc_spec(const cells::CellSpec& c, const std::string& related, const std::string& output,
                               const std::map<std::string, bool>& side, const std::vector<double>& transitions_s,
                               const std::vector<double>& loads_f, const std::string& body_file,
                               const std::string& name_prefix, const CharOptions& o) {
  std::vector<ArcPoint> pts;
  for (double t : transitions_s)
    for (double l : loads_f) pts.push_back({t, l, 1.0});
  return tran_arc_spec(c, related, output, side, pts, body_file, name_prefix, o);
}

spice::SweepSpec tran_arc_spec(const cells::CellSpec& c, const std::string& related, const std::string& output,
                               const std::map<std::string, bool>& side, const std::vector<ArcPoint>& points,
                               const std::string& body_file, const std::string& name_prefix, const CharOptions& o) {
  check_ports(c);
  for (auto& p : c.pins)
    if (p.input && p.name != related && !side.count(p.name))
      throw Error(2288, fmt::format("{}: cell {}: input {} has no value while {} is driven", c.netlist, c.name, p.name, related));
  const cells::PinSpec& rp = c.pin(related);
  auto in = input_nodes(c, rp);
  auto out = output_nodes(c, c.pin(output));

  deck::Vars v = kit::corner_vars(o.corner);
  v["cell"] = c.name;
  v["related"] = related;
  v["output"] = output;
  v["state"] = state_label(side);
  v["netlist"] = c.netlist;
  v["subckt"] = c.subckt;
  v["ports"] = port_list(c);
  v["supplies"] = supply_lines(c);
  v["statics"] = static_lines(c, side);
  v["loads"] = load_lines(c, "cl");
  v["references"] = reference_lines(c);
  v["in_p"] = in.p;
  v["in_n"] = in.n;
  v["in_p_v0"] = format_double(in.lp.v0);
  v["in_p_v1"] = format_double(in.lp.v1);
  v["in_n_v0"] = format_double(in.ln.v0);
  v["in_n_v1"] = format_double(in.ln.v1);
  v["out_p"] = out.p;
  v["out_n"] = out.n;
  v["t1"] = format_double(kT1);
  v["slew_lo"] = format_double(o.slew_lower);
  v["slew_hi"] = format_double(o.slew_upper);
  v["supply_power"] = supply_power_expr(c);

  spice::SweepSpec spec;
  spec.name = fmt::format("{}_{}_{}_{}{}", name_prefix, c.name, related, output, side.empty() ? "" : "_" + state_label(side));
  spec.base_deck = deck::render_file(deck::decks_dir() + "/tran_arc.sp", v);
  spec.body = deck::render_file(deck::decks_dir() + "/" + body_file, v);
  spice::SweepColumn tin{"tin"}, cl{"cl"}, tset{"tset"}, t2{"t2"}, tstop{"tstop"}, tstep{"tstep"};
  for (auto& p : points) {
    const double t = p.tin_s, l = p.cl_f;
    double tfull = t / kRampFraction;
    double ts = o.settle_s + o.settle_ohm * l;
    tin.values.push_back(t);
    cl.values.push_back(l);
    tset.values.push_back(ts);
    t2.values.push_back(kT1 + tfull + ts);
    tstop.values.push_back(kT1 + 2 * (tfull + ts));
    tstep.values.push_back(p.step_scale * max_step(t, l, o));
  }
  spec.columns = {tin, cl, tset, t2, tstop, tstep};
  return spec;
}

namespace {

// An output still creeping at the end of its window: the window, not the cell, may be too short.
struct NotSettled : Error {
  using Error::Error;
};

std::vector<PointEdges> points_once(spice::Engine& eng, const cells::CellSpec& c, const std::string& related,
                                    const std::string& output, const std::map<std::string, bool>& side,
                                    int expected_sense, const std::vector<ArcPoint>& points,
                                    const std::string& name_prefix, const CharOptions& o) {
  const std::string tpl = deck::decks_dir() + "/tran_arc.sp";
  const cells::PinSpec& op = c.pin(output);
  auto spec = tran_arc_spec(c, related, output, side, points, "tran_arc.control", name_prefix, o);
  spec.outputs = {"ebc_d1", "ebc_s1", "ebc_c1", "ebc_d2", "ebc_s2", "ebc_c2", "ebc_o0", "ebc_o1a", "ebc_o1", "ebc_o2a",
                  "ebc_o2", "ebc_e1", "ebc_pa1", "ebc_pb1", "ebc_e2", "ebc_pa2", "ebc_pb2"};
  auto res = sweep_with_step_retry(eng, spec);

  std::vector<PointEdges> out(points.size());
  const double nominal = (c.out_levels.high_v - c.out_levels.low_v) * (op.differential ? 2.0 : 1.0);
  for (size_t k = 0; k < points.size(); ++k) {
    const auto& p = res.points[k];
    const std::string where = fmt::format("{} [{}]: point {} ({})", tpl, spec.name, k, spice::point_label(spec, k));
    if (!p.ok) throw Error::passed(p.error);
    auto val = [&](const char* key) { return spice::point_value(p, key, where); };
    double o0 = val("ebc_o0"), o1 = val("ebc_o1"), o2 = val("ebc_o2");
    double sw = o1 - o0;
    if (std::abs(sw) < 0.3 * nominal || std::abs(o2 - o0) > 0.1 * std::abs(sw))
      throw Error(2289, fmt::format("{}: output {} did not switch and return (levels {} -> {} -> {} V): arc not sensitised",
                              where, output, format_double(o0), format_double(o1), format_double(o2)));
    const double o1a = val("ebc_o1a"), o2a = val("ebc_o2a");
    if (std::abs(o1 - o1a) > 0.01 * std::abs(sw) || std::abs(o2 - o2a) > 0.01 * std::abs(sw))
      throw NotSettled(2291, fmt::format("{}: output {} still moves at the end of its settle time ({} -> {} V and {} -> {} V "
                                   "over the last quarter; 1 % of the swing is {} V)",
                                   where, output, format_double(o1a), format_double(o1), format_double(o2a),
                                   format_double(o2), format_double(0.01 * std::abs(sw))));
    bool rises_first = sw > 0;
    if (rises_first != (expected_sense > 0))
      throw Error(2290, fmt::format("{}: output {} {} on a rising {}, but its function makes the arc {}", where, output,
                              rises_first ? "rises" : "falls", related, sense_name(expected_sense)));
    // Energy above the static power: before the output crossed, the level before the edge draws pa;
    // after it, the settled level draws pb (each run's window runs from t1 to t2 = t1 + ramp + settle).
    const double tfull = points[k].tin_s / kRampFraction, tset = o.settle_s + o.settle_ohm * points[k].cl_f;
    auto dynamic = [&](double e, double pa, double pb, double d) {
      const double tx = std::clamp(tfull / 2 + d, 0.0, tfull + tset);
      return e - pa * tx - pb * (tfull + tset - tx);
    };
    const double d1 = val("ebc_d1"), d2 = val("ebc_d2");
    const double e1 = dynamic(val("ebc_e1"), val("ebc_pa1"), val("ebc_pb1"), d1);
    const double e2 = dynamic(val("ebc_e2"), val("ebc_pa2"), val("ebc_pb2"), d2);
    PointEdges& e = out[k];
    if (rises_first) {
      e = {d1, d2, val("ebc_s1"), val("ebc_s2"), val("ebc_c1"), val("ebc_c2"), e1, e2};
    } else {
      e = {d2, d1, val("ebc_s2"), val("ebc_s1"), val("ebc_c2"), val("ebc_c1"), e2, e1};
    }
  }
  return out;
}

}  // namespace

std::vector<PointEdges> measure_tran_points(spice::Engine& eng, const cells::CellSpec& c, const std::string& related,
                                            const std::string& output, const std::map<std::string, bool>& side,
                                            int expected_sense, const std::vector<ArcPoint>& points,
                                            const std::string& name_prefix, const CharOptions& o) {
  // A latch's idle pair shares its tail node with a switch that is off; that node recharges on a
  // subthreshold current and drags the output for a nanosecond or more (scl_dlatch_p D->Q at
  // ss_1p08V_125C: 8 mV of 595 mV over the last quarter of a 1.2 ns window). Such a sweep is run again
  // with twice, then four times the settle time; what still creeps after that stays an error.
  constexpr int kLongerWindows = 2;
  CharOptions w = o;
  for (int attempt = 0;; ++attempt) {
    try {
      return points_once(eng, c, related, output, side, expected_sense, points, name_prefix, w);
    } catch (const NotSettled&) {
      if (attempt == kLongerWindows) throw;
      w.settle_s *= 2;
      w.settle_ohm *= 2;
    }
  }
}

ArcMeasurement measure_tran_arc(spice::Engine& eng, const cells::CellSpec& c, const std::string& related,
                                const std::string& output, const std::map<std::string, bool>& side,
                                int expected_sense, const CharOptions& o) {
  auto edges = measure_tran_points(eng, c, related, output, side, expected_sense, grid_points(o), "tran_arc", o);
  ArcMeasurement m;
  m.cell_rise = m.cell_fall = m.rise_transition = m.fall_transition = empty_table(o);
  m.input_at_cross.rise_v = m.input_at_cross.fall_v = m.rise_energy = m.fall_energy = empty_table(o);
  size_t k = 0;
  for (size_t i = 0; i < o.transitions_s.size(); ++i)
    for (size_t j = 0; j < o.loads_f.size(); ++j) set_edges(m, i, j, edges[k++]);
  return m;
}

}  // namespace ebcml::chr
