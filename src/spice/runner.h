#pragma once
// One ngspice batch run of a rendered deck: stage the .spiceinit beside it (kit/kit.h), bound its
// transients by a count (spice/tran_bound.h), run `ngspice -b` with PDK=ihp-sg13g2, read the output,
// and turn any failure into a one-line error that names the kept deck file and the offending deck line.
#include <functional>
#include <string>

#include "defaults.h"
#include "kit/kit.h"
#include "spice/output.h"

namespace ebcml::spice {

struct RunOptions {
  std::string work_root;  // "" -> work_root_default()
};

struct RunOutcome {
  bool ok = false;
  std::string error;  // one line: "<deck file>[:line]: <class>: <ngspice message>"
  std::string deck_path;
  ParsedOutput parsed;
  double wall_s = 0.0;
};

std::string work_root_default();

// deck_name names the deck in messages (e.g. "tran_arc[scl_buf_p]"); the deck is written to
// <work_root>/<name>-<hash>/deck.sp (as run: with the block spice/tran_bound.h appends to a deck
// without a control block) and kept there (with ngspice.log) when the run or any sweep point fails.
RunOutcome run_deck(const kit::Kit& kit, const std::string& deck_text, const std::string& deck_name,
                    const RunOptions& opt = {},
                    const std::function<void(const Point&, const std::string& deck_path)>& on_point = {});

// Finds the deck line a failure message points at (element, subckt, model, meas name or node); 0 if
// none does.
int locate_failure_line(const std::string& deck_text, const Failure& f);

// The one-line error of a failed run: "<deck>[:line]: <class>: <ngspice's cause> [deck line: ...]".
// A generic "Simulation interrupted due to error!" gives way to the ngspice line before it.
std::string describe_failure(const std::string& deck_text, const std::string& deck_path, const Failure& f);

}  // namespace ebcml::spice
