#pragma once
// A two-phase chain of like latches (decks/pulse_width_chain.sp): `stages` copies of the cell in a
// row, each one's data pair driven by the output pair of the one before, odd stages clocked by phase
// a (ebc_a_p/ebc_a_n), even ones by its complement (the pair swapped), plus one more copy whose data
// pin is the last stage's load. The nets between stages are ebc_s<k>_p/_n (ebc_s0: the chain's
// input); supplies, bias and static pins keep their port names. This is the structure every
// two-phase latch design is built of (a master-slave pair, a divider ring): the phase width it needs
// is a property of the latch alone.
#include <string>

#include "cells/cell_spec.h"

namespace ebcml::chr {

struct LatchChain {
  std::string instances;  // the instance lines, one per stage and the load stage
  std::string initial;    // ".ic" node settings: every output at the chain's old value (logic 0)
};

// Throws Error naming the netlist when the cell cannot be chained: not a latch transparent at 1, an
// output that is single-ended, inverts the stored state, or sits at other levels than the data pin.
LatchChain latch_chain(const cells::CellSpec& c, int stages);

}  // namespace ebcml::chr
