#include "liberty/content_check.h"

#include <cmath>
#include <optional>
#include <regex>
#include <set>

#include <fmt/format.h>

#include "liberty/arc_records.h"
#include "liberty/bool_expr.h"
#include "liberty/reader.h"
#include "liberty/smooth_surface.h"
#include "liberty/table_math.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::liberty {

std::map<std::string, int> ContentReport::count_by_kind() const {
  std::map<std::string, int> n;
  for (auto& e : errors) ++n[e.kind];
  return n;
}

namespace {

const std::set<std::string> kDelayTables = {"cell_rise", "cell_fall"};
const std::set<std::string> kTransitionTables = {"rise_transition", "fall_transition"};
const std::set<std::string> kConstraintTables = {"rise_constraint", "fall_constraint"};
// Timing types whose related_pin is a clock (Liberty reference, timing_type).
const std::set<std::string> kClockedTimingTypes = {
    "setup_rising",    "setup_falling",    "hold_rising",  "hold_falling",  "recovery_rising", "recovery_falling",
    "removal_rising",  "removal_falling",  "skew_rising",  "skew_falling",  "rising_edge",     "falling_edge",
    "min_pulse_width", "minimum_period"};

// The header sentence the characterizer writes (char/liberty_run.cpp): "Constraint values are
// accurate to +-2 ps absolute".
std::optional<double> stated_constraint_accuracy_s(const std::string& text) {
  static const std::regex re(R"(Constraint values are accurate to \+-\s*([0-9.eE+-]+)\s*ps)");
  std::smatch m;
  if (!std::regex_search(text, m, re)) return std::nullopt;
  auto v = parse_number(m[1].str());
  if (!v || *v <= 0) return std::nullopt;
  return *v * 1e-12;
}

// (i1, i2) positions of a table, grouped in lines along axis 1 (index_1 varies) or 2.
using Pos = std::pair<size_t, size_t>;
std::vector<std::vector<Pos>> lines_along(const Table& t, int axis) {
  const bool two_d = !t.index_2.empty();
  const size_t n1 = t.index_1.size(), n2 = two_d ? t.index_2.size() : 1;
  std::vector<std::vector<Pos>> out;
  if (axis == 1) {
    for (size_t j = 0; j < n2; ++j) {
      out.emplace_back();
      for (size_t i = 0; i < n1; ++i) out.back().push_back({i, j});
    }
  } else if (axis == 2 && two_d) {
    for (size_t i = 0; i < n1; ++i) {
      out.emplace_back();
      for (size_t j = 0; j < n2; ++j) out.back().push_back({i, j});
    }
  }
  return out;
}

double value_at(const Table& t, Pos p) { return t.index_2.empty() ? t.values[0][p.first] : t.values[p.first][p.second]; }

class Checker {
 public:
  Checker(const LibertyFile& f, ContentReport& r, std::optional<double> accuracy_s)
      : f_(f), r_(r), accuracy_s_(accuracy_s) {}

  void run() {
    for (auto* t : f_.library().children("lu_table_template")) {
      std::string where = fmt::format("lu_table_template {}", t->args.empty() ? "" : t->args[0]);
      for (const char* ix : {"index_1", "index_2"})
        if (auto v = t->complex_attr(ix); v && !v->empty())
          check_index(number_list(v->at(0), fmt::format("{}:{}", f_.path(), t->line)), ix, where, 1.0);
    }
    for (auto* c : f_.library().children("cell")) cell(*c);
  }

 private:
  void add(const std::string& kind, const std::string& text) {
    r_.errors.push_back({kind, numbered(2433, fmt::format("{}: content {}: {}", f_.path(), kind, text))});
  }
  // Library units for messages: times in time_unit, capacitances in capacitive_load_unit.
  double unit_of(const std::string& variable) const {
    return variable.find("capacitance") != std::string::npos ? f_.cap_unit_f() : f_.time_unit_s();
  }
  std::string point(const std::string& table, const RefTable& t, Pos p) const {
    if (t.table.index_2.empty())
      return fmt::format("{}[{}] ({}={:.6g})", table, p.first, t.variable_1, t.table.index_1[p.first] / unit_of(t.variable_1));
    return fmt::format("{}[{}][{}] ({}={:.6g}, {}={:.6g})", table, p.first, p.second, t.variable_1,
                       t.table.index_1[p.first] / unit_of(t.variable_1), t.variable_2,
                       t.table.index_2[p.second] / unit_of(t.variable_2));
  }
  std::string lib_value(double v_s) const { return fmt::format("{:.6g}", v_s / f_.time_unit_s()); }

  void check_index(const std::vector<double>& ix, const std::string& name, const std::string& where, double unit) {
    for (size_t k = 1; k < ix.size(); ++k)
      // gate: content.index_order
      if (!(ix[k] > ix[k - 1]))
        add("index_order", fmt::format("{} {} position {}: {:.6g} after {:.6g}, not strictly increasing", where, name, k,
                                       ix[k] / unit, ix[k - 1] / unit));
  }

  void expression(const std::string& where, const std::string& attr, const std::string& text,
                  const std::set<std::string>& names) {
    auto e = check_bool_expr(text, names);
    // gate: content.expression
    if (!e.ok) add("expression", fmt::format("{} {} \"{}\": {}", where, attr, text, e.problem));
  }

  void cell(const Group& c) {
    const std::string cname = c.args.empty() ? "" : c.args[0];
    const std::string cw = "cell " + cname;
    std::set<std::string> pins, with_state;
    for (auto* p : c.children("pin")) pins.insert(p->args.begin(), p->args.end());
    with_state = pins;
    std::map<std::string, std::string> clocks;  // pin -> why it is a clock
    for (const char* kind : {"ff", "latch"})
      for (auto* q : c.children(kind)) {
        with_state.insert(q->args.begin(), q->args.end());
        const std::string qw = fmt::format("{} {}", cw, kind);
        for (const char* a : {"clocked_on", "enable"})
          if (auto v = q->attr(a)) {
            auto e = check_bool_expr(*v, pins);
            if (!e.ok) add("expression", fmt::format("{} {} \"{}\": {}", qw, a, *v, e.problem));
            for (auto& n : e.operands) clocks.emplace(n, fmt::format("in {} {}", kind, a));
          }
      }
    for (const char* kind : {"ff", "latch"})
      for (auto* q : c.children(kind))
        for (const char* a : {"next_state", "data_in", "clear", "preset"})
          if (auto v = q->attr(a)) expression(fmt::format("{} {}", cw, kind), a, *v, with_state);

    const bool def_tran = f_.library().attr("default_max_transition").has_value();
    const bool def_cap = f_.library().attr("default_max_capacitance").has_value();
    for (auto* p : c.children("pin")) {
      const std::string pname = p->args.empty() ? "" : p->args[0];
      const std::string pw = fmt::format("{} pin {}", cw, pname);
      const std::string dir = p->attr("direction").value_or("");
      if (auto fn = p->attr("function")) expression(pw, "function", *fn, with_state);
      const bool in = dir == "input" || dir == "inout", out = dir == "output" || dir == "inout";
      // gate: content.limits
      if ((in || out) && !def_tran && !p->attr("max_transition"))
        add("limits", fmt::format("{} ({}): no max_transition and no default_max_transition", pw, dir));
      if (out && !def_cap && !p->attr("max_capacitance"))
        add("limits", fmt::format("{} ({}): no max_capacitance and no default_max_capacitance", pw, dir));
      for (auto* t : p->children("timing")) {
        const std::string type = t->attr("timing_type").value_or("combinational");
        if (kClockedTimingTypes.count(type))
          for (auto& rp : split_ws(t->attr("related_pin").value_or("")))
            clocks.emplace(rp, fmt::format("related_pin of {} {}", pname, type));
      }
      timing_groups(cname, pname, *p, with_state);
    }
    for (auto& [name, why] : clocks) {
      auto* p = c.child("pin", name);
      // gate: content.clock_pin
      if (p && p->attr("clock").value_or("") != "true")
        add("clock_pin", fmt::format("{} pin {}: no `clock : true`, but it is a clock ({})", cw, name, why));
    }
  }

  void timing_groups(const std::string& cname, const std::string& pname, const Group& p,
                     const std::set<std::string>& names) {
    const auto groups = p.children("timing");
    std::vector<RefTiming> timings;
    try {
      timings = f_.timings(cname, pname);
    } catch (const Error& e) {
      add("table", fmt::format("cell {} pin {}: {}", cname, pname, e.what()));
      return;
    }
    for (size_t k = 0; k < groups.size() && k < timings.size(); ++k) {
      const Group& g = *groups[k];
      const RefTiming& rt = timings[k];
      std::string aw = fmt::format("cell {} pin {} arc {}->{} {}", cname, pname, rt.related_pin, pname, rt.timing_type);
      if (!rt.when.empty()) {
        expression(aw, "when", rt.when, names);
        aw += fmt::format(" when \"{}\"", rt.when);
      }
      std::set<TablePoint> remeasured;
      if (auto rec = g.attr(kRemeasuredAttr)) {
        try {
          remeasured = parse_remeasured(*rec, aw);
        } catch (const Error& e) {
          add("remeasured_record", e.what());
        }
        for (auto& pt : remeasured) {
          auto it = rt.tables.find(pt.table);
          // gate: content.remeasured_point
          const bool fits = it != rt.tables.end() && pt.i1 < it->second.table.index_1.size() &&
                            pt.i2 < std::max<size_t>(1, it->second.table.index_2.size());
          if (!fits)
            add("remeasured_record", fmt::format("{}: {} names {} that the group has no such point", aw,
                                                 kRemeasuredAttr,
                                                 format_remeasured({pt}, it != rt.tables.end() && !it->second.table.index_2.empty())));
        }
      }
      const bool has_reason = !trim(g.attr(kNegativeDelayReasonAttr).value_or("")).empty();
      for (auto& [name, t] : rt.tables) table(aw, name, t, remeasured, has_reason);
    }
  }

  void table(const std::string& aw, const std::string& name, const RefTable& t, const std::set<TablePoint>& remeasured,
             bool has_reason) {
    const std::string tw = fmt::format("{} {}", aw, name);
    check_index(t.table.index_1, "index_1", tw, unit_of(t.variable_1));
    if (!t.table.index_2.empty()) check_index(t.table.index_2, "index_2", tw, unit_of(t.variable_2));
    const bool delay = kDelayTables.count(name) > 0, tran = kTransitionTables.count(name) > 0;
    auto listed = [&](Pos q) { return remeasured.count({name, q.first, q.second}) > 0; };
    if (delay || tran) {
      const int load_axis = t.variable_1.find("capacitance") != std::string::npos   ? 1
                            : t.variable_2.find("capacitance") != std::string::npos ? 2
                                                                                    : 0;
      const int slew_axis = t.variable_1.find("transition") != std::string::npos   ? 1
                            : t.variable_2.find("transition") != std::string::npos ? 2
                                                                                   : 0;
      for (auto& line : lines_along(t.table, load_axis))
        for (size_t k = 1; k < line.size(); ++k) {
          double a = value_at(t.table, line[k - 1]), b = value_at(t.table, line[k]);
          // gate: content.load_monotonic
          if (b < a)
            add("load_monotonic", fmt::format("{}: {} -> {} falls from {} to {} as the load grows", aw,
                                              point(name, t, line[k - 1]), point(name, t, line[k]), lib_value(a),
                                              lib_value(b)));
        }
      for (auto& line : lines_along(t.table, slew_axis)) {
        std::vector<double> vals;
        for (auto q : line) vals.push_back(value_at(t.table, q));
        for (auto [a, b] : reversed_steps(vals)) {
          ++r_.slew_steps;
          if (listed(line[a]) && listed(line[b])) {
            ++r_.slew_steps_reproduced;
            continue;
          }
          const double d = vals[b] - vals[a];
          add("slew_step", fmt::format("{}: {} -> {} goes {} ({} to {}) after going {}, not stated re-measured at "
                                       "half the time step",
                                       aw, point(name, t, line[a]), point(name, t, line[b]), d > 0 ? "up" : "down",
                                       lib_value(vals[a]), lib_value(vals[b]), d > 0 ? "down" : "up"));
        }
      }
      for (auto& line : lines_along(t.table, 1))
        for (auto q : line) {
          const double v = value_at(t.table, q);  // finite: the reader refuses inf and nan
          if (tran && v < 0)  // gate: content.negative_transition
            add("negative_transition", fmt::format("{}: {} = {}", aw, point(name, t, q), lib_value(v)));
          if (delay && v < 0 && !has_reason)  // gate: content.negative_delay
            add("negative_delay", fmt::format("{}: {} = {} without {}", aw, point(name, t, q), lib_value(v),
                                              kNegativeDelayReasonAttr));
        }
    }
    if (kConstraintTables.count(name)) {
      // gate: content.constraint_accuracy
      if (!accuracy_s_) {
        if (!accuracy_missing_reported_)
          add("constraint_accuracy",
              fmt::format("{}: constraint tables, but the header states no \"Constraint values are accurate to +-A ps\"",
                          tw));
        accuracy_missing_reported_ = true;
        return;
      }
      std::set<std::pair<size_t, size_t>> confirmed;
      for (auto& pt : remeasured)
        if (pt.table == name) confirmed.insert({pt.i1, pt.i2});
      auto res = smooth_surface_residuals(t.table, confirmed);
      if (!res) return;
      for (auto& line : lines_along(t.table, 1))
        for (auto q : line) {
          double rv = t.table.index_2.empty() ? (*res)[0][q.first] : (*res)[q.first][q.second];
          // gate: content.constraint_smooth
          if (std::abs(rv) > *accuracy_s_ && !listed(q))
            add("constraint_smooth",
                fmt::format("{}: {} = {} is {} off the table's quadratic least-squares surface (stated accuracy +-{}), "
                            "not stated re-measured",
                            aw, point(name, t, q), lib_value(value_at(t.table, q)), lib_value(rv),
                            lib_value(*accuracy_s_)));
        }
    }
  }

  const LibertyFile& f_;
  ContentReport& r_;
  std::optional<double> accuracy_s_;
  bool accuracy_missing_reported_ = false;
};

}  // namespace

ContentReport check_content(const std::string& lib_path) {
  ContentReport r;
  r.lib_path = lib_path;
  try {
    auto f = LibertyFile::read(lib_path);
    Checker(f, r, stated_constraint_accuracy_s(read_file(lib_path))).run();
  } catch (const Error& e) {
    r.errors.push_back({"unreadable", fmt::format("{}: content unreadable: {}", lib_path, e.what())});
  }
  return r;
}

}  // namespace ebcml::liberty
