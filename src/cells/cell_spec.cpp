#include "cells/cell_spec.h"

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::cells {

const PinSpec& CellSpec::pin(const std::string& n) const {
  for (auto& p : pins)
    if (p.name == n) return p;
  throw Error(1429, fmt::format("{}: cell {} has no pin {}", netlist, name, n));
}

}  // namespace ebcml::cells
