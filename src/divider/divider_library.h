#pragma once
// The Liberty the divider is timed with: our latch at the corner, from `ebcml liberty -o DIR`
// (DIR/ebcml_<corner>.lib) when given, else characterised here through the same engine call
// (chr::run_corner on the one latch cell, the grids of `ebcml liberty`'s defaults, its D pin
// capacitance replaced by that of the closed latch, see divider_libraries), plus a small library
// holding the pair swap ebc_pair_swap (divider_netlist.h).
#include <string>

#include "cells/catalog.h"
#include "deck/render.h"
#include "kit/corner.h"
#include "sizing/sizer.h"
#include "spice/engine.h"

namespace ebcml::divider {

struct DividerLibs {
  std::string latch_lib;  // .lib holding the latch cell
  std::string swap_lib;   // .lib holding ebc_pair_swap
  std::string source;     // "ebcml liberty DIR" or "characterised for the divider"
  sizing::SizedPoint bias;  // Sizer::library_bias: the same vbn in Liberty and ngspice
  double d_cap_f = 0;       // the latch's D pin capacitance (per side) in the library used
  double d_cap_transparent_f = 0;  // the engine's value (transparent latch), when replaced
  std::string latch_lib_engine;    // the library as the engine wrote it (transparent D), when replaced
  std::string swap_lib_engine;     // the pair swap carrying that D capacitance
  double ck_cap_f = 0;
};

// `lib_dir`: an `ebcml liberty` output folder or "" (characterise here, writing to `out_dir`).
DividerLibs divider_libraries(spice::Engine& eng, const kit::Corner& corner,
                              const cells::Catalog& cat, const cells::Cell& latch, const std::string& lib_dir,
                              const std::string& out_dir, int jobs);

// The swap cell: input A with capacitance `a_cap_f` (the pin behind the swap: the crossing itself
// has none, but OpenSTA must see the load pin's capacitance on the driving net), output Z = !A with
// zero delay and output transition = input transition (an identity table), negative_unate.
std::string swap_library_text(const std::string& corner, double a_cap_f);

}  // namespace ebcml::divider
