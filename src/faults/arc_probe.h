#pragma once
// One value of a Liberty library, named by its arc: cell, pin, related_pin, timing_type, table and
// grid position. The same probe reads a written library (read back through liberty::LibertyFile,
// so its units are honoured) and a fresh characterisation (liberty::Cell, SI): the planted-fault
// checks compare the two.
#include <string>

#include "liberty/model.h"
#include "liberty/reader.h"

namespace ebcml::faults {

struct ArcProbe {
  std::string cell, pin, related_pin, timing_type;
  std::string when;   // "" or the arc's condition
  std::string table;  // cell_rise, cell_fall, rise_transition, fall_transition, rise_constraint, fall_constraint
  size_t i = 0, j = 0;  // grid position in the library (index_1, index_2)

  // "scl_dff_r D setup_rising/CK rise_constraint[1][1]"
  std::string label() const;
};

// The value (SI: s) at the probe's grid position; Error naming the file and the arc when absent.
double value_in(const liberty::LibertyFile& lib, const ArcProbe& p);
// The same arc of a one-point characterisation: its only entry [0][0].
double value_in(const liberty::Cell& cell, const ArcProbe& p);

// The output's direction on a rising related pin as the arc's timing_sense states it: +1
// positive_unate, -1 negative_unate, 0 non_unate.
int direction_in(const liberty::LibertyFile& lib, const ArcProbe& p);
int direction_in(const liberty::Cell& cell, const ArcProbe& p);

}  // namespace ebcml::faults
