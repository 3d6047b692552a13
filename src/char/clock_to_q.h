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
#include "char/tran_arc.h"
#include "liberty/model.h"
#include "spice/engine.h"

namespace ebcml::chr {

// Output pin -> its clock-to-output tables, zeroed on the grid (index_1 = clock transition, index_2 =
// load); measure_clock_to_q_row fills row `row` (one clock transition, every load) in one sweep
// session. Rows are independent jobs; each writes only its own row.
std::map<std::string, ArcMeasurement> clock_to_q_tables(const cells::CellSpec& c, const CharOptions& o);
void measure_clock_to_q_row(spice::Engine& eng, const cells::CellSpec& c, const CharOptions& o, size_t row,
                            std::map<std::string, ArcMeasurement>& tables);
// The Liberty arc of those tables: related_pin = the clock, rising_edge (a flip-flop captures on 0 -> 1;
// a latch transparent at 1 opens on 0 -> 1), non_unate.
liberty::TimingArc clock_to_q_arc(const cells::CellSpec& c, const ArcMeasurement& m);

// The clock-to-output edges at any list of points (clock transition = ArcPoint::tin_s) in one session,
// per output pin; `name` names the session.
std::map<std::string, std::vector<PointEdges>> measure_clock_to_q_points(spice::Engine& eng, const cells::CellSpec& c,
                                                                         const CharOptions& o,
                                                                         const std::vector<ArcPoint>& points,
                                                                         const std::string& name);

}  // namespace ebcml::chr
