#pragma once
// Delay tables of a planned kit timing group (kit_scenario.h) over the kit's own grid (input
// transition x load): a combinational arc through tran_arc in each of its side states (the worst
// kept, as the kit's arcs without `when` hold the worst of their states); a sequential or
// three-state arc as one sweep session on decks/kit_seq.sp whose points run the plan's tests (one
// per output direction) in one transient each (decks/kit_delay.control).
#include <exception>
#include <functional>
#include <map>
#include <memory>
#include <mutex>
#include <optional>
#include <vector>

#include "cells/cell_spec.h"
#include "char/kit_logic.h"
#include "char/kit_options.h"
#include "char/kit_scenario.h"
#include "char/tran_arc.h"
#include "liberty/model.h"
#include "spice/engine.h"

namespace ebcml::chr {

// One measurement of each combinational (related, output, side state, grid) within a cell: a kit
// arc with `when` and the arc without it often simulate the same state; the second waits for the
// first instead of running the same sweep beside it.
class KitArcMemo {
 public:
  ArcMeasurement get(const std::string& key, const std::function<ArcMeasurement()>& run);

 private:
  struct Entry {
    std::once_flag once;
    ArcMeasurement value;
    std::exception_ptr error;
  };
  std::mutex mu_;
  std::map<std::string, std::shared_ptr<Entry>> entries_;
};

struct KitDelayTables {
  std::optional<liberty::Table> cell_rise, cell_fall, rise_transition, fall_transition;
  int transients = 0;
};

// `loads_f` is the kit's index_2, total_output_net_capacitance: it holds the output pin's own
// capacitance where the library declares one (a three-state output: the kit's index_2 of those is
// the usual grid plus the pin's capacitance), so the load put on the output is loads_f - own_cap_f;
// the tables keep loads_f as their index_2.
KitDelayTables measure_kit_delay(spice::Engine& eng, const cells::CellSpec& c, const KitLogic& m, const KitDelayPlan& d,
                                 const std::vector<double>& transitions_s, const std::vector<double>& loads_f,
                                 double own_cap_f, const KitOptions& ko, KitArcMemo* memo = nullptr);

// Capacitance of a three-state output while disabled (decks/kit_out_cap.sp): the charge a source
// ramping the pin delivers, divided by VDD, median over `transitions_s`, rising and falling.
struct KitOutputCap {
  double rise_f = 0, fall_f = 0;
};
KitOutputCap measure_kit_output_cap(spice::Engine& eng, const cells::CellSpec& c, const KitLogic& m, const std::string& out,
                                    const std::vector<double>& transitions_s, const KitOptions& ko);

}  // namespace ebcml::chr
