#pragma once
// `ebcml xcheck LIB [--cells ...] [--report FILE]`: every Liberty entry type of the library against
// the independent check's own simulations (src/xcheck/): a summary per entry type, one line per
// mismatch, optionally every entry as a markdown table, and the RESULT line; exits non-zero when an
// entry is outside its tolerance or has no value.
#include <string>
#include <vector>

#include "study/context.h"
#include "xcheck/run.h"

namespace ebcml::study {

struct XcheckOptions {
  std::string lib;
  std::vector<std::string> cells;  // empty: every cell of the library
  std::string report;              // markdown of every entry ("" : none)
};

// Runs the check and prints it; returns the outcome (ebcml check bounds its mismatches).
xcheck::Outcome run_xcheck(Context& ctx, const XcheckOptions& o);
// The command: run_xcheck, then an Error naming the library when it found a mismatch.
void xcheck_library(Context& ctx, const XcheckOptions& o);

}  // namespace ebcml::study
