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
// internal_power tables: energy in capacitive_load_unit x voltage_unit^2 = 1 fF x 1 V^2 = 1 fJ
// (OpenSTA reads them so; measured: 1 in a table at one transition per ns gives 1 uW).
inline constexpr double kEnergyUnitPerJ = 1e15;

// Throws Error naming the cell/pin when a value is not finite or a table is malformed.
std::string write_library(const Library& lib);
void write_library_file(const Library& lib, const std::string& path);

}  // namespace ebcml::liberty
