#pragma once
// CLI11 checks shared by the subcommands; CLI11 puts the option's name in front of the message.
#include <string>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

namespace ebcml::cli {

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

}  // namespace ebcml::cli
