#pragma once
// `ebcml corners`: the corner table as the decks see it.
#include "study/context.h"

namespace ebcml::study {

void print_corners(const Context& ctx);

}  // namespace ebcml::study
