#pragma once
// What the independent check compares in one library: every Liberty entry it reads, at the smallest
// and the largest index corner of each table and one interior point, each tied to the probes (runs of
// a measure_* function, xcheck/measure.h) whose results give the check's own value. Several entries
// share a probe: cell_rise, rise_transition and rise_power of one output edge come from one run.
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "liberty/model.h"
#include "liberty/reader.h"
#include "xcheck/bench.h"
#include "xcheck/measure.h"

namespace ebcml::xcheck {

struct Probe {
  enum class Kind { arc, clock_to_q, constraint, pulse_width, pin_cap, op };
  Kind kind = Kind::arc;
  size_t bench = 0;  // index into the benches
  std::string related, output, pin;
  std::map<std::string, int> state;  // held inputs (op: also IQ, the stored value)
  bool rise = true;                  // arc: the input rises; clock_to_q: Q goes to 1; constraint: the
                                     // data rises; pulse_width: the high pulse; pin_cap: rising ramp
  bool setup = true;                 // constraint: setup (else hold)
  ArcPoint pt;                       // arc, clock_to_q, pin_cap; constraint / pulse_width: pt.tin_s is
                                     // the clock's transition
  double t_data_s = 0;               // constraint: the data's transition
  std::string key() const;           // unique over a library: the cell and every parameter
};

struct ProbeResult {
  Edge edge;             // arc, clock_to_q
  Constraint constraint;
  double value = 0;      // pulse_width (s), pin_cap (F)
  OpPoint op;
  std::string error;     // the run failed: this entry's check has no value
};

using Results = std::map<std::string, ProbeResult>;  // by Probe::key

struct Entry {
  std::string type;   // a type of xcheck/tolerance.h
  std::string cell;
  std::string where;  // "Z A combinational when B: cell_rise[2][2] (tin 320 ps, load 200 fF)"
  double library = 0; // SI
  std::vector<std::string> probes;  // keys of the probes it reads
  // The check's value from the probes' results (all ok), and a value printed beside it (the
  // pass-fail setup/hold beside the pushout one), NaN when none.
  std::function<double(const Results&)> check;
  std::function<double(const Results&)> beside;
};

struct Plan {
  std::vector<Bench> benches;
  std::vector<Probe> probes;  // unique keys
  std::vector<Entry> entries;
};

// The entries and probes of every cell of the library (benches from read_benches).
Plan plan_library(const liberty::LibertyFile& lib, std::vector<Bench> benches);

// Index positions the check reads in a table of n values along one index: 0, n/2 and n-1 (fewer
// when n < 3); in a 2-D table the smallest corner, the middle and the largest corner.
std::vector<size_t> check_positions(size_t n);
std::vector<std::pair<size_t, size_t>> check_points(const liberty::Table& t);

// "!D&CK" -> {D: 0, CK: 1}; Error naming where for anything but a conjunction of pin literals.
std::map<std::string, int> when_state(const std::string& when, const std::string& where);

}  // namespace ebcml::xcheck
