#pragma once
// What to simulate for each timing group of a kit cell, planned from the cell's logic (KitLogic):
// the input state before the edge under test, the short sequence of fast edges that brings the cell
// there from power-up, the edge(s) under test and what the outputs must do. One plan per Liberty
// timing_type family:
//   delay    combinational (static side inputs: tran_arc), rising_edge, falling_edge, clear, preset,
//            three_state_enable(_rise), three_state_disable(_rise): an edge of the related pin and
//            the output edge it causes, once for each output direction the kit tabulates;
//   check    setup/hold, recovery/removal, non_seq_setup/non_seq_hold (rising/falling): a related
//            edge and a constrained edge whose order decides the outcome; the offset between them is
//            searched (kit_check.h);
//   pulse    min_pulse_width: two edges of one pin; their distance is searched.
// A state is chosen by rules, not by hand: it satisfies the kit's `when`, the two orders of a check
// end in different output levels, an output that switches is preferred to one that must hold, and
// asynchronous clear/preset stay inactive where they can.
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "char/kit_logic.h"

namespace ebcml::chr {

struct KitEdge {
  std::string pin;
  bool to = true;  // the pin's value after the edge
};

// The kit timing group a plan stands for.
struct KitArcRef {
  std::string pin, related, timing_type, when, timing_sense;
};

// A sequence of pin edges from the start values, and the state reached before the test edges.
struct KitSequence {
  KitLogic::Vec start = 0;
  std::vector<KitEdge> setup;  // fast edges, each followed by a settle time
  KitLogic::Vec v0 = 0;        // inputs before the test edges
  KitLogic::State s0;
};

// One output edge caused by one related-pin edge.
struct KitDelayTest {
  KitSequence seq;      // for the first test from power-up; for the second from the end of the first
  KitEdge edge;         // the related pin's edge (ramped with the table's input transition)
  std::string output;
  Logic from = Logic::X, to = Logic::X;  // to = Z: a three-state disable
};

struct KitDelayPlan {
  KitArcRef arc;
  // Static side states (every other input held): combinational arcs through tran_arc; the worst over
  // the states is kept, the way the kit's arcs without `when` hold the worst of their states.
  std::vector<std::map<std::string, bool>> side_states;
  std::vector<int> senses;  // per side state: +1 the output follows the related pin, -1 inverts it
  // Sequential or three-state arcs: the tests, in the order they run in one transient.
  std::vector<KitDelayTest> tests;  // output rising first when both
  bool rise = false, fall = false;  // which output directions (cell_rise/cell_fall) the kit tabulates
  std::string state;                // the state(s) measured, for the report
};

enum class KitCheckKind { Setup, Hold, Pulse };

// A check: the outcome of two edges depends on their distance. For setup-like checks the pass side
// has the constrained edge first (offset toff = constrained centre - related centre very negative),
// for hold-like ones last; for a pulse the distance is the width between the pulse's two edges.
struct KitCheckPlan {
  KitArcRef arc;
  bool constrained_rise = true;  // rise_constraint / fall_constraint
  KitCheckKind kind = KitCheckKind::Setup;
  KitSequence seq;
  KitEdge related, constrained;  // pulse: related = first edge, constrained = the second
  std::string output;
  Logic out0 = Logic::X, out_pass = Logic::X, out_fail = Logic::X;
  // switching: the output moves on the passing order (criteria: 90 % by the end, 50 % within 1.1x
  // the reference delay); holding: it must keep out0 (criteria: <= 10 % at the end, glitch <= 10 %
  // over the reference's own); through: a pulse the output follows and returns from (reaches 90 %).
  enum class Outcome { Switching, Holding, Through } outcome = Outcome::Switching;
  bool trigger_constrained = false;  // the output moves after the constrained (second pulse) edge
  std::string state;
};

struct KitCellPlan {
  std::vector<KitDelayPlan> delays;
  std::vector<KitCheckPlan> checks;
  std::vector<std::string> notes;  // groups not planned, with the reason
};

// Why a cell of the kit library has nothing to characterise ("" when it has timing groups): no
// output pin (fill, decap, antenna), a constant output (tie), or pins without timing (keeper).
std::string kit_no_timing_reason(const liberty::LibertyFile& lib, const std::string& cell);

// Every timing group of `cell` in the kit library. Throws Error naming the group when no state
// sensitises it.
KitCellPlan plan_kit_cell(const KitLogic& m, const liberty::LibertyFile& lib, const std::string& cell);

// Shortest sequence of single-pin changes from any of `from` to inputs v with state s (BFS over
// the model); nullopt when unreachable. `start` receives the starting vector.
std::optional<std::vector<KitEdge>> kit_path(const KitLogic& m,
                                             const std::vector<std::pair<KitLogic::Vec, KitLogic::State>>& from,
                                             KitLogic::Vec v, const KitLogic::State& s, KitLogic::Vec* start);

// Every (inputs, state) reachable from power-up by single-pin changes, nearest first.
std::vector<std::pair<KitLogic::Vec, KitLogic::State>> kit_reachable(const KitLogic& m);

// Every start from power-up: each input vector with its power-up state.
std::vector<std::pair<KitLogic::Vec, KitLogic::State>> kit_power_up_starts(const KitLogic& m);

std::string logic_name(Logic l);  // 0 1 X Z

}  // namespace ebcml::chr
