#pragma once
// Planting a fault: in a copy of a cell netlist (one instance's parameter scaled), or in a library
// before it is written (tables swapped, constraint signs flipped, a timing_sense changed) or after
// (its time unit changed). The copies live in a work folder; nothing in cells/ is touched.
#include <string>

#include "liberty/model.h"

namespace ebcml::faults {

// Copies `netlist` to out_dir with `param={expr}` on the instance line `instance` (its first token,
// case-insensitive) rewritten to `param={(expr)*factor}`; returns the copy's path. Error naming the
// netlist when the instance or the parameter is not there.
std::string plant_netlist(const std::string& netlist, const std::string& instance, const std::string& param,
                          double factor, const std::string& out_dir);

// The timing group of `cell`/`pin` with this related pin and type (and condition); Error if absent.
liberty::TimingArc& arc_in(liberty::Library& lib, const std::string& cell, const std::string& pin,
                           const std::string& related_pin, const std::string& timing_type, const std::string& when = "");

// Every value of the arc's rise_constraint and fall_constraint negated.
void negate_constraints(liberty::TimingArc& arc);

// cell_rise <-> cell_fall and rise_transition <-> fall_transition.
void swap_rise_fall(liberty::TimingArc& arc);

// Library text with its time_unit replaced (e.g. "1ps" -> "1ns"); Error if the text has none.
std::string with_time_unit(const std::string& lib_text, const std::string& unit);

}  // namespace ebcml::faults
