#pragma once
// One ngspice session for a whole sweep: the points become vectors in the .control block of
// decks/sweep.control, which loops over them with alterparam + reset, so the models load once. Each
// point prints "BEGIN k" before its analysis and "POINT k name=value ..." after it; a point that
// fails is reported with its parameters while the others still return.
#include <string>
#include <vector>

namespace ebcml::spice {

struct SweepColumn {
  std::string name;  // the .param name (alterparam) or, with alter=false, only the vector p_<name>
  bool alter = true;
  std::vector<double> values;
};

struct SweepSpec {
  std::string name;       // names the deck in messages and work folders
  std::string base_deck;  // rendered deck holding .param for every altered column; no .control, no .end
  std::vector<SweepColumn> columns;
  std::string body;                  // control lines per point, after reset (analysis, let, meas)
  std::vector<std::string> outputs;  // vectors printed on the POINT line
};

// The deck for the points `rows` (indices into the columns) of a sweep.
std::string sweep_deck(const SweepSpec& spec, const std::vector<size_t>& rows);

// Checks that all columns have the same length; returns it. Throws Error naming the sweep.
size_t sweep_size(const SweepSpec& spec);

// "iss=1e-04 cl=2e-15" for messages.
std::string point_label(const SweepSpec& spec, size_t row);

}  // namespace ebcml::spice
