#pragma once
// Clock-to-output arcs of a sequential cell over clock transition x load, one sweep session per
// clock transition (decks/constraint.sp + decks/clock_to_q.control): per point two runs, the data far ahead of
// the edge, capturing 1 then 0; every output is read in both. A flip-flop's edge under test is its
// capture edge (rising_edge); a latch's is its opening edge (the arc enable -> Q).
#include <map>
#include <string>

#include "cells/cell_spec.h"
#include "char/char_options.h"
#include "char/negative_delay.h"
#include "liberty/model.h"
#include "spice/engine.h"

namespace ebcml::chr {

// Output pin -> arc (related_pin = clock, timing_type rising_edge, non_unate) with zeroed tables
// on the grid; measure_clock_to_q_row fills row `row` (one clock transition, every load) in one
// sweep session. Rows are independent jobs; each writes only its own row.
std::map<std::string, liberty::TimingArc> clock_to_q_arcs(const cells::CellSpec& c, const CharOptions& o);
// `levels` (output -> tables on the same grid) receives the clock's differential voltage when the
// output crossed its zero.
void measure_clock_to_q_row(spice::Engine& eng, const cells::CellSpec& c, const CharOptions& o, size_t row,
                            std::map<std::string, liberty::TimingArc>& arcs, std::map<std::string, CrossLevels>& levels);

}  // namespace ebcml::chr
