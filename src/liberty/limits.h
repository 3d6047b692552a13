#pragma once
// Design-rule limits of a characterised library (issue 11 item 3), from what was characterised and
// nothing else: OpenSTA extrapolates a table silently, so a slew or a load outside the index must be a
// max_transition / max_capacitance violation instead of a number.
//   input pin   max_transition  = the largest input transition its arcs (delay and constraint) were
//                                 characterised at (the smallest of those tops when it has several)
//   output pin  max_transition  = the top of its delay tables' input-transition index (what its loads
//                                 were characterised to receive)
//               max_capacitance = the top of its load index; with lower_to_max_transition (the timing
//                                 spec's liberty_limits, spec/timing.yaml), lowered to the load at
//                                 which its output transition reaches that max_transition at some
//                                 input transition within it (linear between index points), so that
//                                 a net within the limit never drives a slew its receivers were not
//                                 characterised at
//   library     default_max_transition / default_max_capacitance = the smallest of the above
#include "liberty/model.h"

namespace ebcml::liberty {

// Sets the limits of every pin and the library defaults; Error naming the cell when a pin has no
// table to take a limit from (an input with no arc, an output with no delay table).
void set_limits(Library& lib, bool lower_to_max_transition);

}  // namespace ebcml::liberty
