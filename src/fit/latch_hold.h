#pragma once
// Does a latch hold its state at a sized (Iss, Vswing)? A transient in ngspice: load D = 1, close
// the latch, flip D against the stored state and hold (decks/latch_hold_point.control). The delay
// fit's grid runs from the peak-f_T current down; at the slow hot corner the cross-coupled pair of
// cml_latch_p at the top of that range and the smallest swing lets Q follow D in hold (measured:
// Q crossed zero 0.4 ns after D flipped, so the CK -> Q window held no delay to measure).
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "kit/corner.h"
#include "sizing/sizer.h"
#include "spice/engine.h"

namespace ebcml::fit {

struct HoldCheck {
  sizing::Target target;
  double v_loaded_v = 0, v_end_v = 0, v_end_early_v = 0;  // differential Q after loading / end of hold
  bool holds = false;  // loaded past half its level, still there and settled (< 1 % of Vswing) at the end
};

// One check per target, all in one session; a failed run is an Error naming the deck.
std::vector<HoldCheck> check_latch_hold(spice::Engine& eng, const kit::Corner& corner, const cells::Cell& cell,
                                        const std::vector<sizing::Target>& targets);

}  // namespace ebcml::fit
