#pragma once
// One error type for the whole tool: its message is a single line that names the file (deck, netlist,
// config, cache entry) and what is wrong with it, so the CLI can print it as is.
#include <stdexcept>
#include <string>

namespace ebcml {

class Error : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

}  // namespace ebcml
