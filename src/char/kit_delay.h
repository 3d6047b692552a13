#pragma once
// Delay tables of a planned kit timing group (kit_scenario.h) over the kit's own grid (input
// transition x load): a combinational arc through tran_arc in each of its side states (the worst
// kept, as the kit's arcs without `when` hold the worst of their states); a sequential or
// three-state arc as one sweep session on decks/kit_seq.sp whose points run the plan's tests (one
// per output direction) in one transient each (decks/kit_delay.control).
#include <optional>
#include <vector>

#include "char/cell_spec.h"
#include "char/kit_logic.h"
#include "char/kit_options.h"
#include "char/kit_scenario.h"
#include "liberty/model.h"
#include "spice/engine.h"

namespace ebcml::chr {

struct KitDelayTables {
  std::optional<liberty::Table> cell_rise, cell_fall, rise_transition, fall_transition;
  int transients = 0;
};

KitDelayTables measure_kit_delay(spice::Engine& eng, const CellSpec& c, const KitLogic& m, const KitDelayPlan& d,
                                 const std::vector<double>& transitions_s, const std::vector<double>& loads_f,
                                 const KitOptions& ko);

}  // namespace ebcml::chr
