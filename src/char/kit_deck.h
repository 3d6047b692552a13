#pragma once
// The testbench of a planned kit-cell sequence (decks/kit_seq.sp): every input pin a piecewise-linear
// source that holds its start value and ramps at each of its edges; edge k is centred at te<k> with
// a full ramp tf<k> (= 20-80 % transition / 0.6, the same 0.6 as tran_arc.sp); the edge under search
// sits at te<k> + toff. Every output carries cl; during a three-state disable test the output sees
// rpull towards the other level (so that it moves once disabled). The time layout of one
// point (transitions, load) places the edges so that every event settles before the next.
#include <string>
#include <vector>

#include "cells/cell_spec.h"
#include "char/char_options.h"
#include "char/kit_logic.h"
#include "char/kit_scenario.h"
#include "deck/render.h"

namespace ebcml::chr {

struct KitDeckEdge {
  std::string pin;
  bool to = true;
  enum class Ramp { Fast, Related, Constrained } ramp = Ramp::Fast;
  bool moves = false;  // centred at te<k> + toff
  int test = -1;       // index of the delay test this edge is, or -1
};

struct KitTopology {
  KitLogic::Vec start = 0;
  std::vector<KitDeckEdge> edges;
  // Per three-state output: from edge k on, the pull towards a level is on or off (k, level, on).
  struct Pull {
    size_t edge = 0;
    bool level = false, on = false;
  };
  std::map<std::string, std::vector<Pull>> pull;
  // Check layout: index of the related and constrained (or first and second pulse) edges.
  int related = -1, constrained = -1;
  bool pulse = false;
};

// Edge times of one point, seconds.
struct KitTimes {
  std::vector<double> te, tf;
  double tend = 0;
  std::vector<double> tb, tw, ts;  // per delay test: ramp start, window end, a quarter settle earlier
  std::vector<double> th;          // per delay test: where a held output's current is read before it
  // checks: where the test block starts (levels before it), the search range and its far ends (ps)
  double tb_block = 0, pass_far_ps = 0, fail_far_ps = 0, tstep = 0;
  double tpre = 0;  // a three-state hold switches this long before its test edge
};

// Topology of delay tests run one after another in one transient.
KitTopology kit_delay_topology(const KitLogic& m, const std::vector<KitDelayTest>& tests);
// Topology of a check (the plan's sequence, then the related and constrained edges).
KitTopology kit_check_topology(const KitLogic& m, const KitCheckPlan& c);

// Delay sweep point: input transition tin (20-80 %) of the tested edges, load cl.
KitTimes kit_delay_times(const KitTopology& t, double tin, double cl, const CharOptions& o);
// Check point: related and constrained 20-80 % transitions (a pulse uses t_con for both), load cl.
KitTimes kit_check_times(const KitTopology& t, const KitCheckPlan& c, double t_rel, double t_con, double cl,
                         const CharOptions& o);

// decks/kit_seq.sp rendered for the cell and topology; `title` says what the deck measures.
std::string kit_base_deck(const cells::CellSpec& c, const KitLogic& m, const KitTopology& t, const deck::Vars& corner_vars,
                          double vdd, double rpull_ohm, const std::string& title);

// "alterparam te3 = 1.2e-09" lines for every edge of a point, and cl.
std::string kit_alter_lines(const KitTimes& x, double cl);

}  // namespace ebcml::chr
