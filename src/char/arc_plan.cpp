#include "char/arc_plan.h"

#include <algorithm>

#include <fmt/format.h>

#include "char/logic_function.h"
#include "util/error.h"

namespace ebcml::chr {

std::string sense_name(int sense) { return sense > 0 ? "positive_unate" : "negative_unate"; }

namespace {

std::string when_of(const std::map<std::string, bool>& side, const std::vector<std::string>& order) {
  std::string s;
  for (auto& n : order) {
    auto it = side.find(n);
    if (it == side.end()) continue;
    s += (s.empty() ? "" : "&") + std::string(it->second ? "" : "!") + n;
  }
  return s;
}

}  // namespace

std::vector<CombArc> plan_combinational(const cells::CellSpec& c) {
  std::vector<CombArc> arcs;
  for (auto& out : c.pins) {
    if (out.input) continue;
    auto fit = c.functions.find(out.name);
    if (fit == c.functions.end())
      throw Error(2202, fmt::format("{}: cell {}: output {} has no function", c.netlist, c.name, out.name));
    LogicFunction f(fit->second, c.name + "/" + out.name);
    for (auto& v : f.variables()) {
      const cells::PinSpec& p = c.pin(v);  // throws for a name that is no pin
      if (!p.input) throw Error(2203, fmt::format("{}: cell {}: function of {} reads output {}", c.netlist, c.name, out.name, v));
    }
    const auto& vars = f.variables();
    for (auto& rel : vars) {
      std::vector<std::string> others;
      for (auto& v : vars)
        if (v != rel) others.push_back(v);
      std::map<int, std::vector<std::map<std::string, bool>>> by_sense;
      for (auto& st : sensitising_states(f, rel, others)) by_sense[st.sense].push_back(st.state);
      if (by_sense.empty()) continue;  // the function does not depend on rel
      if (by_sense.size() == 1) {
        auto& [s, states] = *by_sense.begin();
        arcs.push_back({out.name, rel, s, "", states});
      } else {
        for (auto& [s, states] : by_sense)
          for (auto& st : states) arcs.push_back({out.name, rel, s, when_of(st, others), {st}});
      }
    }
  }
  return arcs;
}

}  // namespace ebcml::chr
