#pragma once
// One error type for the whole tool: its message is a single line, "E<nnnn> " followed by the file
// (deck, netlist, config, cache entry) and what is wrong with it, so the CLI can print it as is.
//
// Message numbers, like OpenSTA's numbered warnings: each call site has its own number, unique across
// src/ (tests/cli/message_numbers.sh fails on a repeat or an unnumbered site). Blocks of 200 per stage
// folder: cli 0200, util 0400, kit 0600, deck 0800, spice 1000, cache 1200, cells 1400, sizing 1600,
// fit 1800, nm 2000, char 2200, liberty 2400, sta 2600, report 2800, design 3000, divider 3200,
// faults 3400, study 3600, xcheck 4000. A new site takes the next free number of its folder's block.
#include <stdexcept>
#include <string>

#include <fmt/format.h>

namespace ebcml {

// "E<code> <text>": a new message.
inline std::string numbered(int code, const std::string& text) { return fmt::format("E{:04d} {}", code, text); }

// A warning line on stderr: "ebcml: W<code> <text>".
void warn(int code, const std::string& text);

class Error : public std::runtime_error {
 public:
  Error(int code, const std::string& text) : std::runtime_error(numbered(code, text)) {}
  // A message that already carries its number (a failed point's or a cell's error passed on).
  static Error passed(const std::string& numbered_text) { return Error(numbered_text); }

 private:
  explicit Error(const std::string& s) : std::runtime_error(s) {}
};

}  // namespace ebcml
