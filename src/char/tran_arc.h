#pragma once
// One delay arc over the NLDM grid (input transition x load) as ONE ngspice sweep session
// (decks/tran_arc.sp + decks/tran_arc.control): each point drives the related pin up (run 1) and down
// (run 2), each edge from the DC operating point of the level before it, and reads the output edge
// of each, so a point yields cell_rise, cell_fall, rise_transition and fall_transition together.
#include <map>
#include <string>
#include <vector>

#include "cells/cell_spec.h"
#include "char/char_options.h"
#include "char/negative_delay.h"
#include "liberty/model.h"
#include "spice/engine.h"

namespace ebcml::chr {

struct ArcMeasurement {
  liberty::Table cell_rise, cell_fall, rise_transition, fall_transition;
  CrossLevels input_at_cross;  // the related pin's level when the output crossed (V)
};

// `expected_sense` (+1/-1) comes from the function; a measured edge direction that contradicts it
// is an error naming the deck. Throws Error naming the deck and point for any failed point.
ArcMeasurement measure_tran_arc(spice::Engine& eng, const cells::CellSpec& c, const std::string& related,
                                const std::string& output, const std::map<std::string, bool>& side,
                                int expected_sense, const CharOptions& o);

// The sweep over transitions x loads on decks/tran_arc.sp with the given control body (a file under
// decks/), without outputs; the caller names the outputs it reads.
spice::SweepSpec tran_arc_spec(const cells::CellSpec& c, const std::string& related, const std::string& output,
                               const std::map<std::string, bool>& side, const std::vector<double>& transitions_s,
                               const std::vector<double>& loads_f, const std::string& body_file,
                               const std::string& name_prefix, const CharOptions& o);

// Largest time step of a point: a fortieth of the slower of the input ramp and the output's own
// time scale (step_ohm x load), within [min_step_s, max_step_s]. The input ramp's corners are
// breakpoints, so a fast ramp into a large load needs no small steps.
double max_step(double tin, double cl, const CharOptions& o);

// Worst state of a unate arc, point by point: the larger delay (with the input level it was measured
// at) and the larger transition.
void keep_worst(ArcMeasurement& into, const ArcMeasurement& other);

}  // namespace ebcml::chr
