#include "char/internal_power.h"

namespace ebcml::chr {

namespace {

liberty::Table less_switching(liberty::Table t, double vsup_v) {
  for (size_t i = 0; i < t.values.size(); ++i)
    for (size_t j = 0; j < t.values[i].size(); ++j) t.values[i][j] -= 0.5 * t.index_2.at(j) * vsup_v * vsup_v;
  return t;
}

}  // namespace

liberty::InternalPower internal_power(const std::string& related_pin, const std::string& when,
                                      const liberty::Table& rise_energy_j, const liberty::Table& fall_energy_j,
                                      double vsup_v) {
  liberty::InternalPower p;
  p.related_pin = related_pin;
  p.when = when;
  p.rise_power = less_switching(rise_energy_j, vsup_v);
  p.fall_power = less_switching(fall_energy_j, vsup_v);
  return p;
}

}  // namespace ebcml::chr
