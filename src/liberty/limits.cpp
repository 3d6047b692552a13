#include "liberty/limits.h"

#include <algorithm>
#include <limits>

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::liberty {

namespace {

constexpr double kNone = std::numeric_limits<double>::infinity();

// The largest load (index_2) at which every row of the transition tables stays within max_tran_s.
double load_within(const std::vector<const Table*>& trans, double max_tran_s) {
  double cap = kNone;
  for (auto* t : trans) {
    if (t->index_2.empty()) continue;
    double ok = t->index_2.back();
    for (size_t i = 0; i < t->index_1.size(); ++i) {
      if (t->index_1[i] > max_tran_s * (1 + 1e-9)) continue;  // input slews beyond the pin limit never arrive
      const auto& row = t->values[i];
      for (size_t j = 0; j < row.size(); ++j) {
        if (row[j] <= max_tran_s) continue;
        // Crossing between j-1 and j (row[0] > limit: the smallest load already exceeds it).
        double l = t->index_2[0];
        if (j > 0) l = t->index_2[j - 1] + (max_tran_s - row[j - 1]) / (row[j] - row[j - 1]) * (t->index_2[j] - t->index_2[j - 1]);
        ok = std::min(ok, l);
        break;
      }
    }
    cap = std::min(cap, ok);
  }
  return cap;
}

}  // namespace

void set_limits(Library& lib, bool lower_to_max_transition) {
  double def_tran = kNone, def_cap = kNone;
  for (auto& c : lib.cells) {
    // Input pin -> top of the input-transition index of every table it is the related or constrained pin of.
    std::map<std::string, double> in_top;
    auto note_top = [&](const std::string& pin, double top) {
      auto [it, fresh] = in_top.emplace(pin, top);
      if (!fresh) it->second = std::min(it->second, top);
    };
    for (auto& p : c.pins)
      for (auto& a : p.timing) {
        if (a.cell_rise) note_top(a.related_pin, a.cell_rise->index_1.back());
        for (auto* t : {&a.rise_constraint, &a.fall_constraint})
          if (*t) {
            note_top(a.related_pin, (*t)->index_1.back());  // related (clock) transition
            note_top(p.name, (*t)->index_2.empty() ? (*t)->index_1.back() : (*t)->index_2.back());
          }
      }
    for (auto& p : c.pins) {
      if (p.direction == "input") {
        auto it = in_top.find(p.name);
        if (it == in_top.end()) throw Error(2402, fmt::format("liberty cell {}: input {} has no arc to take max_transition from", c.name, p.name));
        p.max_transition_s = it->second;
        def_tran = std::min(def_tran, it->second);
        continue;
      }
      double slew_top = kNone, load_top = kNone;
      std::vector<const Table*> trans;
      for (auto& a : p.timing) {
        if (!a.cell_rise) continue;
        slew_top = std::min(slew_top, a.cell_rise->index_1.back());
        load_top = std::min(load_top, a.cell_rise->index_2.back());
        for (auto* t : {&a.rise_transition, &a.fall_transition})
          if (*t) trans.push_back(&**t);
      }
      if (slew_top == kNone) throw Error(2403, fmt::format("liberty cell {}: output {} has no delay table to take limits from", c.name, p.name));
      p.max_transition_s = slew_top;
      p.max_capacitance_f = lower_to_max_transition ? std::min(load_top, load_within(trans, slew_top)) : load_top;
      def_tran = std::min(def_tran, slew_top);
      def_cap = std::min(def_cap, *p.max_capacitance_f);
    }
  }
  if (def_tran != kNone) lib.default_max_transition_s = def_tran;
  if (def_cap != kNone) lib.default_max_capacitance_f = def_cap;
}

}  // namespace ebcml::liberty
