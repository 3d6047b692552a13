#pragma once
// The one place a corner becomes deck variables.
#include "deck/render.h"
#include "kit/corner.h"

namespace ebcml::kit {

// Deck variables every template may use: models (the corner's .lib/.temp lines, model_lines), vdd,
// vcc, temp_c, corner, cells_dir. Callers add their own variables to the map; a template uses the
// ones it names.
deck::Vars corner_vars(const Corner& c);

}  // namespace ebcml::kit
