#pragma once
// CLI11 checks shared by the subcommands; CLI11 puts the option's name in front of the message.
#include <string>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "defaults.h"
#include "util/number_check.h"

namespace ebcml::cli {

// Every option taking a number: "--iss: inf is not a finite number", "--cl: 1e300 is out of range:
// |x| at most 1e-09 F" (defaults::Magnitude). Given before positive(), so that nan is named as such.
inline CLI::Validator bounded(const defaults::Magnitude& m) {
  return CLI::Validator(
      [m](std::string& v) -> std::string {
        double x = 0;
        if (!CLI::detail::lexical_cast(v, x)) return {};  // no number: CLI11's conversion names it
        return number_problem(x, v, m);
      },
      "");
}

// "--jobs: '0' is not a positive whole number of ngspice processes"
inline CLI::Validator positive(const std::string& what) {
  return CLI::Validator(
      [what](std::string& v) -> std::string {
        double x = 0;
        if (!CLI::detail::lexical_cast(v, x) || !(x > 0)) return fmt::format("'{}' is not {}", v, what);
        return {};
      },
      what);
}

// `ebcml design --cycles`: defaults::kMinDesignCycles to kMaxDesignCycles clock cycles checked against
// the RTL, "--cycles: Value 1001 not in range [16 - 1000]".
inline CLI::Validator design_cycles() {
  // gate: design.cycles
  return CLI::Range(defaults::kMinDesignCycles, defaults::kMaxDesignCycles);
}

}  // namespace ebcml::cli
