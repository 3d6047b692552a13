#pragma once
// Which combinational arcs a cell has, from its Liberty functions: for each output and each input
// in its function, the states of the other inputs that let the input through (book-keeping of
// sensitisation), grouped by sense. An input with one sense in every sensitising state is one unate
// arc (characterised in each state, the worst value kept); an input whose sense depends on the
// state (XOR, a MUX select) gives one unate arc per state with a Liberty `when` condition, so no
// arc is non_unate and every table is a single, measured edge direction.
#include <map>
#include <string>
#include <vector>

#include "cells/cell_spec.h"

namespace ebcml::chr {

struct CombArc {
  std::string output, related;
  int sense = 0;     // +1 positive_unate, -1 negative_unate
  std::string when;  // "" or a conjunction such as "!A0&A1"
  std::vector<std::map<std::string, bool>> states;  // side-input states simulated
};

std::vector<CombArc> plan_combinational(const cells::CellSpec& c);

std::string sense_name(int sense);  // positive_unate / negative_unate

}  // namespace ebcml::chr
