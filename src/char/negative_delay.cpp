#include "char/negative_delay.h"

#include <cmath>

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::chr {

std::string negative_delay_key(const std::string& related, const std::string& output) {
  return fmt::format("{}{}->{}", kNegativeDelayPrefix, related, output);
}

std::optional<std::string> negative_delay_note(const liberty::TimingArc& arc, const std::string& output,
                                               const CrossLevels& levels, double amplitude_v,
                                               std::optional<double> threshold_v) {
  int n = 0, total = 0;
  double worst = 0, at_tin = 0, at_cl = 0, level = 0;
  for (auto [table, lv] : {std::pair{&arc.cell_rise, &levels.rise_v}, std::pair{&arc.cell_fall, &levels.fall_v}}) {
    if (!*table) continue;
    const auto& t = **table;
    for (size_t i = 0; i < t.values.size(); ++i)
      for (size_t j = 0; j < t.values[i].size(); ++j) {
        ++total;
        if (t.values[i][j] >= 0) continue;
        ++n;
        if (t.values[i][j] < worst) {
          worst = t.values[i][j];
          at_tin = t.index_1[i];
          at_cl = t.index_2[j];
          level = lv->values.at(i).at(j);
        }
      }
  }
  if (n == 0) return std::nullopt;
  // How far the related pin's ramp had come (0 % at its start level, 50 % at its differential zero):
  // a delay below zero means the output crossed while the input was still short of its zero.
  auto progress_pct = [&](double v) { return 50.0 - 50.0 * std::abs(v) / amplitude_v; };
  std::string s = fmt::format(
      "{} of {} cell_rise/cell_fall values below 0, down to {:.2f} ps at {:g} ps, {:g} fF: the output crossed its "
      "50 % while {} was {:.1f} mV short of its zero (of +-{:.0f} mV: {:.1f} % into its ramp)",
      n, total, worst * 1e12, at_tin * 1e12, at_cl * 1e15, arc.related_pin, std::abs(level) * 1e3, amplitude_v * 1e3,
      progress_pct(level));
  if (threshold_v)
    s += fmt::format(
        "; the latch's static clock threshold is {:.1f} mV ({:.1f} % into the rising clock's ramp; DC sweep with {} "
        "holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is "
        "balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell "
        "switches there. Physical, kept (Liberty's 50 % convention)",
        *threshold_v * 1e3, 50.0 + 50.0 * *threshold_v / amplitude_v, output);
  return s;
}

void require_negative_delay_reasons(const liberty::Cell& cell, const std::string& netlist) {
  for (auto& p : cell.pins)
    for (auto& a : p.timing)
      for (auto* t : {&a.cell_rise, &a.cell_fall}) {
        if (!*t) continue;
        for (auto& row : (*t)->values)
          for (double v : row)
            if (v < 0 && !cell.notes.count(negative_delay_key(a.related_pin, p.name)))
              throw Error(2274, fmt::format("{}: cell {}: {}->{} has a delay of {} ps below zero without a measured reason",
                                      netlist, cell.name, a.related_pin, p.name, v * 1e12));
      }
}

}  // namespace ebcml::chr
