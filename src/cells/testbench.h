#pragma once
// The lines a testbench needs around one cell: the DUT instance (ports to nodes, subckt parameters
// from deck .params), its supplies and bias sources, and the sources that drive its inputs at the
// levels of cells.yaml (upper / lower, differential pairs). Deck templates hold the rest.
#include <map>
#include <string>
#include <vector>

#include "cells/catalog.h"

namespace ebcml::cells {

// Input levels as deck expressions of the parameters vsup, vsw and vls, so that alterparam on the
// swing moves them: upper high = vsup, low = vsup - vsw/2; lower = upper - vls.
std::string level_hi(const Cell& c, const std::string& pin);
std::string level_lo(const Cell& c, const std::string& pin);

// Node of port `port` in a testbench: supplies -> sup / 0, biases -> vbn vbs vbp, pins -> lower case.
std::string node_of(const Cell& c, const std::string& port, const std::string& prefix = "");

// "XDUT a_p a_n ... scl_buf_p w_n={w_n} ..." with every subckt parameter taken from a deck .param of
// the same name (prefixed by `param_prefix` if given).
std::string instance_line(const Cell& c, const std::string& inst, const std::string& node_prefix = "",
                          const std::string& param_prefix = "");

// ".param w_n=... vsw=... vsup=... vls=... vbn=..." with the subckt defaults and the family values.
std::string param_line(const Cell& c, double vsup_v, const std::map<std::string, double>& overrides = {});

// Supply and bias sources: VSUP sup 0 {vsup}; VBN vbn 0 {vbn}; VBS/VBP when the cell has them.
std::string supply_lines(const Cell& c);

// A static input at logic value `value` (1: P high).
std::string static_input(const Cell& c, const std::string& pin, int value);
// An input driven by the differential voltage of node `vd_node` around its common mode
// (v(P) - v(N) = v(vd_node)).
std::string dc_driven_input(const Cell& c, const std::string& pin, const std::string& vd_node);

// An input that goes high at time `rise_at` and back low at `fall_at` (deck expressions), with
// edges of `edge` seconds (a deck expression too): P and N move in opposite directions.
std::string step_input(const Cell& c, const std::string& pin, const std::string& rise_at, const std::string& fall_at,
                       const std::string& edge);
// A clock: low until `start`, then high for half of `period`, repeating.
std::string clock_input(const Cell& c, const std::string& pin, const std::string& start, const std::string& period,
                        const std::string& edge);

}  // namespace ebcml::cells
