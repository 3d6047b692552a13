#pragma once
// Compare our characterisation of a kit cell against the kit's shipped Liberty, table by table
// (the shipped numbers are the reference only; ours come from our ngspice runs). Tables are matched
// by pin, related_pin, timing_type and an equivalent `when`; constraint tables are oriented by their
// template variables (ours: index_1 = clock, index_2 = data).
#include <string>
#include <vector>

#include "defaults.h"
#include "liberty/model.h"
#include "liberty/reader.h"

namespace ebcml::chr {

struct KitGrids {
  std::vector<double> transitions_s, loads_f;                 // of the cell's delay tables
  std::vector<double> constraint_data_s, constraint_clock_s;  // of its setup table, if any
};

// The grids of the cell's first delay table and first setup/hold table in the kit library.
KitGrids kit_grids(const liberty::LibertyFile& lib, const std::string& cell);

struct TableComparison {
  std::string pin, related_pin, timing_type, when, table;
  size_t n = 0;
  double median_pct = 0, worst_pct = 0;
  double worst_ours = 0, worst_kit = 0;  // the values at the worst point (s)
  size_t worst_i = 0, worst_j = 0;       // its indices in our orientation
  // Constraint tables: a value within kConstraintAbsAgree_s of the kit's counts as agreeing (its
  // relative error is taken as 0); the absolute differences are reported beside.
  bool constraint = false;
  double median_abs_s = 0, worst_abs_s = 0;
};

// The mission's absolute bound on constraints (defaults::kConstraintAccuracy_ps): near zero a
// relative error says nothing.
inline constexpr double kConstraintAbsAgree_s = defaults::kConstraintAccuracy_ps * 1e-12;

// An index of ours and the kit's are the same grid when every value agrees to this fraction (ours are
// the kit's own index values, written and read back).
inline constexpr double kSameIndexRel = 1e-6;

// The kit reference's acceptance (MISSION.md) of one table: its median relative error within
// defaults::kKitrefMedianBoundPct for the plain netlists, defaults::kKitrefExtractedMedianBoundPct for
// the extracted ones (netlist "plain" or "extracted").
bool kit_median_within(double median_pct, const std::string& netlist);

// One table of ours against the kit's (oriented by its template variables: constraint tables are
// turned so that index_1 is the related pin's transition, as ours); Error naming the file when the
// grids differ.
TableComparison compare_table(const liberty::Table& ours, const liberty::RefTable& kit, bool constraint,
                              const std::string& where);

// Every table of `ours` that has a counterpart in the kit; an arc of ours without counterpart is
// reported with n = 0.
std::vector<TableComparison> compare_with_kit(const liberty::Cell& ours, const liberty::LibertyFile& lib);

// Same Boolean condition (an empty `when` only matches an empty one).
bool same_condition(const std::string& a, const std::string& b);

}  // namespace ebcml::chr
