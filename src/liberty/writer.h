#pragma once
// Liberty text from the in-memory model: converts SI values to the library units (1ps, 1ff, 1V,
// 1uA, 1kohm, 1nW) and generates the lu_table_template groups from the tables actually used.
#include <string>

#include "liberty/model.h"

namespace ebcml::liberty {

// Scale factors from SI to the units written in the library header.
inline constexpr double kTimeUnitPerS = 1e12;   // time_unit "1ps"
inline constexpr double kCapUnitPerF = 1e15;    // capacitive_load_unit (1,ff)
inline constexpr double kPowerUnitPerW = 1e9;   // leakage_power_unit "1nW"

// Throws Error naming the cell/pin when a value is not finite or a table is malformed.
std::string write_library(const Library& lib);
void write_library_file(const Library& lib, const std::string& path);

}  // namespace ebcml::liberty
