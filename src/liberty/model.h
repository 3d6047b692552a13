#pragma once
// What a Liberty library holds, in SI units (seconds, farads, volts, amperes, square metres); the
// writer converts to the library's units (1ps, 1ff, 1V, 1uA, 1kohm, 1nW) so that no number in memory
// has an ambiguous unit. Every table value comes from a cached ngspice measurement.
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "liberty/arc_records.h"

namespace ebcml::liberty {

// NLDM table: index_1 = input (or related-pin) transition, index_2 = output load (or, for
// constraints, the constrained pin's transition); values[i1][i2].
struct Table {
  std::vector<double> index_1;  // s
  std::vector<double> index_2;  // s or F (see the template name)
  std::vector<std::vector<double>> values;  // s
};

struct TimingArc {
  std::string related_pin;
  std::string timing_type;   // combinational, rising_edge, falling_edge, setup_rising, hold_rising,
                             // setup_falling, hold_falling
  std::string timing_sense;  // positive_unate, negative_unate, non_unate
  std::string when;          // optional condition (state-dependent arcs)
  std::optional<Table> cell_rise, cell_fall, rise_transition, fall_transition;
  std::optional<Table> rise_constraint, fall_constraint;
  // What the library states about the group (liberty/arc_records.h): the measured reason of a delay
  // below zero, the points re-measured at half the time step and reproduced, the measured error bound.
  std::string negative_delay_reason;
  std::set<TablePoint> remeasured;
  std::optional<ArcErrorBound> error_bound;
};

// internal_power group of an output pin: the energy per output transition above the static supply
// current (rise_power / fall_power over input transition x load, J), related to one input.
struct InternalPower {
  std::string related_pin;
  std::string when;
  std::optional<Table> rise_power, fall_power;  // values in J
};

// leakage_power group: the static power in one state of the cell's pins.
struct LeakageState {
  std::string when;
  double power_w = 0.0;
};

struct Pin {
  std::string name;       // logical pin: the pair X_P/X_N of the netlist is pin X
  std::string direction;  // input, output
  double capacitance_f = 0.0;
  std::optional<double> rise_capacitance_f, fall_capacitance_f;  // measured separately (inputs)
  bool clock = false;
  std::string function;   // outputs
  std::string related_power_pin = "VDD";
  std::string related_ground_pin = "VSS";
  std::optional<double> max_capacitance_f;
  std::optional<double> max_transition_s;
  std::vector<TimingArc> timing;
  std::vector<InternalPower> internal_power;
};

struct PgPin {
  std::string name;          // VDD, VSS, VCC
  std::string voltage_name;  // a voltage_map name
  std::string pg_type;       // primary_power, primary_ground
};

// ff (IQ,IQN) / latch (IQ,IQN) group.
struct Sequential {
  std::string kind;  // "ff" or "latch"
  std::string clocked_on, next_state;  // ff
  std::string enable, data_in;         // latch
  std::string clear, preset;           // optional
};

struct Cell {
  std::string name;
  double area_um2 = 0.0;  // Liberty area is unitless; we state um^2 in the header
  std::vector<PgPin> pg_pins;
  std::vector<Pin> pins;
  std::optional<Sequential> sequential;
  double leakage_power_w = 0.0;         // static power: current-mode cells burn Iss*VDD always
  std::vector<LeakageState> leakage;    // per state (`when`), measured
  bool dont_use = false;                // kept out of synthesis (Yosys dfflibmap / abc)
  std::map<std::string, std::string> notes;  // written as comments in the cell: Iss, Vswing, variant
};

struct Library {
  std::string name;  // e.g. ebcml_tt_1p20V_25C
  std::string corner;
  double nom_voltage_v = 1.2;
  double nom_temperature_c = 25.0;
  double nom_process = 1.0;
  std::vector<std::pair<std::string, double>> voltage_map;  // VDD 1.2, VSS 0, VCC 2.5
  double slew_lower_pct = 20, slew_upper_pct = 80;          // of the (differential) swing
  double input_threshold_pct = 50, output_threshold_pct = 50;
  std::optional<double> default_max_transition_s, default_max_capacitance_f;
  std::vector<std::string> header_comments;  // tool+version, differential-pin convention, criteria, ...
  std::vector<Cell> cells;
};

}  // namespace ebcml::liberty
