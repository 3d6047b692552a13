#pragma once
// An input pin's capacitance in every state the cell can be in (the other inputs and the stored
// bit): the kit's Liberty gives rise/fall_capacitance with a range over conditions
// (rise_capacitance_range), so a value of ours that differs from the kit's may be the same
// quantity in another state. Each state: the fast edges that set it, then the pin ramps up and down
// on decks/kit_seq.sp (decks/kit_pin_cap.control); the charge over each ramp / VDD, median over the
// grid's transitions at the smallest, middle and largest load (as pin_cap.h).
#include <map>
#include <string>
#include <vector>

#include "cells/cell_spec.h"
#include "char/kit_logic.h"
#include "char/kit_options.h"
#include "spice/engine.h"

namespace ebcml::chr {

struct KitPinCapState {
  std::string state;  // the other inputs and the stored bit
  double rise_f = 0, fall_f = 0;            // whole ramp
  double rise_half_f = 0, fall_half_f = 0;  // charge to the 50 % point / (VDD / 2)
};

// Every reachable state, or with `only` just the state whose other inputs are those values (the
// first such stored bit).
std::vector<KitPinCapState> measure_kit_pin_cap_states(spice::Engine& eng, const cells::CellSpec& c, const KitLogic& m,
                                                       const std::string& pin, const std::vector<double>& transitions_s,
                                                       const std::vector<double>& loads_f, const KitOptions& ko,
                                                       const std::map<std::string, bool>* only = nullptr);

}  // namespace ebcml::chr
