#include "kit/corner_vars.h"

#include "util/text.h"

namespace ebcml::kit {

deck::Vars corner_vars(const Corner& c) {
  return {{"models", model_lines(c)},
          {"vdd", format_double(c.vdd_v)},
          {"vcc", format_double(c.vcc_v)},
          {"temp_c", format_double(c.temp_c)},
          {"corner", c.name},
          {"cells_dir", deck::project_dir() + "/cells"}};
}

}  // namespace ebcml::kit
