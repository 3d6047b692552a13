#include "study/corners.h"

#include <fmt/format.h>

namespace ebcml::study {

void print_corners(const Context& ctx) {
  fmt::print("{:<16} {:<7} {:<8} {:<8} {:>7} {:>6} {:>6}\n", "corner", "mos", "hbt", "res", "temp_C", "VDD", "VCC");
  for (auto& c : ctx.corners)
    fmt::print("{:<16} {:<7} {:<8} {:<8} {:>7g} {:>6.2f} {:>6.2f}\n", c.name, c.mos, c.hbt, c.res, c.temp_c, c.vdd_v,
               c.vcc_v);
}

}  // namespace ebcml::study
