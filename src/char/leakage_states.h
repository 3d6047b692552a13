#pragma once
// leakage_power per state (issue 11 item 4): the cell's supply power with its inputs held in each of
// their 2^n states (decks/leakage_state.sp, one session), written as one leakage_power group per state
// with `when` over the input pins. A sequential cell's stored value is not an input: each state is
// measured with the value 0 and 1 stored (its clock opened and closed on it first) and the mean
// written; the spread is kept for the report. For current-mode cells the states differ little (the
// tail current flows in every state); the table shows by how much.
#include <string>
#include <vector>

#include "cells/cell_spec.h"
#include "char/char_options.h"
#include "liberty/model.h"
#include "spice/engine.h"

namespace ebcml::chr {

struct LeakageStates {
  std::vector<liberty::LeakageState> states;  // when over the input pins, power in W
  double mean_w = 0;
  double spread_w = 0;  // largest |stored 1 - stored 0| of a sequential cell's state, 0 otherwise
};

LeakageStates measure_leakage_states(spice::Engine& eng, const cells::CellSpec& c, const CharOptions& o);

}  // namespace ebcml::chr
