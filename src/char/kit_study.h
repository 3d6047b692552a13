#pragma once
// The kit reference over a set of kit cells (or the whole library), corners and netlist kinds: each
// cell characterised by our engine from the kit's SPICE netlist (plain) and/or the netlist Magic
// extracts from the kit's GDS (extracted), on the index grids of the kit's Liberty of the same
// corner, and every table compared with the shipped one (a reference only: no shipped number
// enters ours). All jobs of a corner share one process pool; a cell whose job fails is named with
// the job's error and the run goes on. Cells without timing are listed with their reason.
#include <map>
#include <string>
#include <vector>

#include "char/kit_characterize.h"
#include "char/kit_options.h"
#include "char/kit_reference.h"
#include "deck/render.h"
#include "kit/corner.h"
#include "kit/kit.h"
#include "spice/engine.h"

namespace ebcml::chr {

struct KitStudyCorner {
  kit::Corner corner;
};

struct KitStudyOptions {
  std::vector<std::string> cells;  // empty with all = true: every cell of the library
  bool all = false;
  // Corners after the first: only these cells (when given), to keep a full library run to one corner.
  std::vector<std::string> subset_cells;
  std::vector<std::string> netlists = {"plain"};  // plain, extracted
  bool constraints = true;
  KitOptions ko;
  int jobs = 1;
  std::string cache_dir;    // extracted netlists live under it
  std::string report;       // markdown report path ("" for none)
  std::string liberty_dir;  // our libraries of the kit cells ("" for none)
  std::string dump;         // every measured value, one per line ("" for none)
  bool verbose = false;     // every table of every cell on stdout
  bool cap_states = false;  // clock/reset/set/gate pins: capacitance in every reachable state
};

// One compared table with where it came from.
struct KitTableRow {
  std::string corner, netlist, cell, kind;
  TableComparison cmp;
};

struct KitPinCapRow {
  std::string corner, netlist, cell, pin;
  bool clock = false;
  double rise_f = 0, fall_f = 0, kit_rise_f = 0, kit_fall_f = 0, kit_f = 0;
  double rise_settled_f = 0, fall_settled_f = 0;
  double rise_half_f = 0, fall_half_f = 0;  // charge to the 50 % point / (VDD / 2)
};

// A pin's capacitance over the states the cell can be in, against the kit's value and range.
struct KitPinCapStates {
  std::string corner, netlist, cell, pin;
  std::vector<KitPinCapState> states;
  double kit_rise_f = 0, kit_fall_f = 0;
  double kit_rise_min_f = 0, kit_rise_max_f = 0, kit_fall_min_f = 0, kit_fall_max_f = 0;
};

struct KitCornerRun {
  std::string corner, netlist;
  double wall_s = 0, cpu_s = 0;
  int cells_ok = 0, cells_failed = 0, constraint_points = 0, constraint_transients = 0, limited_points = 0;
};

struct KitStudyResult {
  std::vector<KitTableRow> rows;
  std::vector<KitPinCapRow> caps;
  std::vector<KitPinCapStates> cap_states;
  std::vector<KitCornerRun> runs;
  std::vector<std::pair<std::string, std::string>> no_timing;  // cell, reason
  std::vector<std::pair<std::string, std::string>> failed;     // "corner netlist cell", error
  std::map<std::string, std::string> kinds;                    // cell -> kind
  std::map<std::string, std::map<std::string, std::string>> states;  // cell -> "pin related type when" -> state
  int cells_ok = 0;          // cells characterised without failure in every run
  int planned = 0;           // cell runs left to jobs (plan mode, spice/plan.h)
  std::vector<std::string> planned_runs;  // "corner netlist cell" of those: not measured in this run
  int timing_types = 0;      // distinct timing_type with a compared table
  int tables = 0;
  double plain_median_pct = 0, extracted_median_pct = 0;  // worst per-table median of each kind
  double worst_pct = 0;
  double transients_per_point = 0;
};

KitStudyResult kit_study(const kit::Kit& kit, spice::Engine& eng, const std::vector<KitStudyCorner>& corners,
                         const KitStudyOptions& o);

// The kit's library of a corner: tt_1p20V_25C -> <kit>/.../sg13g2_stdcell_typ_1p20V_25C.lib.
std::string kit_lib_path(const kit::Kit& kit, const std::string& corner);

}  // namespace ebcml::chr
