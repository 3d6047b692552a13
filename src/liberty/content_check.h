#pragma once
// Content checks of a written library (issue 11, `ebcml libcheck`): what a timing engineer rejects
// even though OpenSTA and Yosys read the file. Every finding is one line naming the library file, the
// cell, the pin / arc and the table point; its kind is one of:
//   unreadable           the file does not parse (liberty/reader.h)
//   table                a table's shape does not match its index, or its template is unknown
//   index_order          an index_1 / index_2 (of a table or a lu_table_template) not strictly increasing
//   load_monotonic       a cell_* / *_transition value that drops as the output load grows
//   slew_step            a non-monotonic step in input transition (a step whose sign is opposite to
//                        the previous step's) without both its points in ebcml_remeasured
//   negative_transition  a *_transition value below zero
//   negative_delay       a cell_rise / cell_fall value below zero in a timing group without
//                        ebcml_negative_delay_reason
//   constraint_accuracy  constraint tables, but no header sentence "Constraint values are accurate to
//                        +-A ps" (the stated accuracy the smooth-surface test needs)
//   constraint_smooth    a rise/fall_constraint point off the table's least-squares quadratic surface
//                        (liberty/smooth_surface.h) by more than A, and not in ebcml_remeasured
//   remeasured_record    a malformed ebcml_remeasured entry, or one naming a point the group lacks
//   limits               an input pin without max_transition, an output without max_transition or
//                        max_capacitance, and no default_max_transition / default_max_capacitance
//   clock_pin            a pin without `clock : true` that is the related_pin of a setup, hold,
//                        recovery, removal, skew, rising_edge, falling_edge or pulse-width group, or
//                        an operand of an ff's clocked_on or a latch's enable
//   expression           a function, next_state, clocked_on, enable, data_in, clear, preset or when
//                        that is no Liberty boolean expression over the cell's pins (liberty/bool_expr.h)
// The user attributes ebcml_negative_delay_reason and ebcml_remeasured: liberty/arc_records.h.
#include <map>
#include <string>
#include <vector>

namespace ebcml::liberty {

struct ContentError {
  std::string kind;  // one of the kinds above
  std::string line;  // "<lib>: content <kind>: cell <c> pin <p> arc <from>-><to> <type> <table>[i][j] (...): ..."
};

struct ContentReport {
  std::string lib_path;
  std::vector<ContentError> errors;
  int slew_steps = 0;             // non-monotonic steps in input transition, accepted or not
  int slew_steps_reproduced = 0;  // of those, both points stated re-measured (accepted)

  bool ok() const { return errors.empty(); }
  std::map<std::string, int> count_by_kind() const;
};

ContentReport check_content(const std::string& lib_path);

}  // namespace ebcml::liberty
