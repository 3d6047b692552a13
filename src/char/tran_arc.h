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
  // Supply energy of each output edge above the static power (J), from the same transients
  // (char/internal_power.h turns it into internal_power).
  liberty::Table rise_energy, fall_energy;
};

// One point of an arc off (or on) the grid: input transition, load per side, and a factor on the
// largest time step (0.5: the re-measurement at half the time step).
struct ArcPoint {
  double tin_s = 0, cl_f = 0, step_scale = 1.0;
};

// Everything one point measures (both output edges).
struct PointEdges {
  double cell_rise = 0, cell_fall = 0, rise_transition = 0, fall_transition = 0;
  double rise_v = 0, fall_v = 0;             // the related pin's level at the output crossing
  double rise_energy = 0, fall_energy = 0;   // J above the static power
};

// `expected_sense` (+1/-1) comes from the function; a measured edge direction that contradicts it
// is an error naming the deck. Throws Error naming the deck and point for any failed point.
ArcMeasurement measure_tran_arc(spice::Engine& eng, const cells::CellSpec& c, const std::string& related,
                                const std::string& output, const std::map<std::string, bool>& side,
                                int expected_sense, const CharOptions& o);

// The arc at any list of points in one session (the grid, its midpoints, a re-measurement at half the
// step); `name_prefix` names the session. Same checks and errors as measure_tran_arc.
std::vector<PointEdges> measure_tran_points(spice::Engine& eng, const cells::CellSpec& c, const std::string& related,
                                            const std::string& output, const std::map<std::string, bool>& side,
                                            int expected_sense, const std::vector<ArcPoint>& points,
                                            const std::string& name_prefix, const CharOptions& o);

// The sweep over transitions x loads on decks/tran_arc.sp with the given control body (a file under
// decks/), without outputs; the caller names the outputs it reads.
spice::SweepSpec tran_arc_spec(const cells::CellSpec& c, const std::string& related, const std::string& output,
                               const std::map<std::string, bool>& side, const std::vector<double>& transitions_s,
                               const std::vector<double>& loads_f, const std::string& body_file,
                               const std::string& name_prefix, const CharOptions& o);
// The same on an explicit list of points.
spice::SweepSpec tran_arc_spec(const cells::CellSpec& c, const std::string& related, const std::string& output,
                               const std::map<std::string, bool>& side, const std::vector<ArcPoint>& points,
                               const std::string& body_file, const std::string& name_prefix, const CharOptions& o);

// The grid of CharOptions as points (index_1 outer, index_2 inner).
std::vector<ArcPoint> grid_points(const CharOptions& o, double step_scale = 1.0);

// Largest time step of a point: a fortieth of the slower of the input ramp and the output's own
// time scale (step_ohm x load), within [min_step_s, max_step_s]. The input ramp's corners are
// breakpoints, so a fast ramp into a large load needs no small steps.
double max_step(double tin, double cl, const CharOptions& o);

// Worst state of a unate arc, point by point: the larger delay (with the input level it was measured
// at), the larger transition and the larger energy.
void keep_worst(ArcMeasurement& into, const ArcMeasurement& other);
void keep_worst(PointEdges& into, const PointEdges& other);
// Writes one point into every table of m.
void set_edges(ArcMeasurement& m, size_t i, size_t j, const PointEdges& e);

}  // namespace ebcml::chr
