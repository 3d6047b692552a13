#pragma once
// `ebcml size CELL`: book §7.3 sizing of one cell at a corner, verified by ngspice: prints the sizes,
// the region (L/M/H with I_LOW, I_HIGH), the measured swing, Av and Iss of the sized cell, and its
// noise margin measured by a differential DC sweep (both slope -1 points) next to eq. (2.47) (MOS)
// or eq. (2.14) (bipolar) at the swing and gain of that sweep.
#include <string>

#include "defaults.h"
#include "study/context.h"

namespace ebcml::study {

struct SizeOptions {
  std::string cell, corner = defaults::kCorner;
  double iss_a = 0, vswing_v = 0, av = 0;  // 0: the family's
  bool update = false;                     // write the sizes as the netlist's parameter defaults
  bool as_is = false;                      // keep the netlist's sizes, solve only the tail bias
};

void size_cell(Context& ctx, const SizeOptions& o);

}  // namespace ebcml::study
