#pragma once
// Liberty `area` of one of our cells: the sum of its drawn device areas in um^2 (MOS gate W x L,
// rppd w x l, npn13G2 emitter Nx x le x we), read from the netlist with the subckt defaults. No
// layout exists; this ranks cells for Yosys/ABC by how much silicon their devices take.
#include "cells/catalog.h"

namespace ebcml::chr {

double device_area_um2(const cells::Cell& cell);

}  // namespace ebcml::chr
