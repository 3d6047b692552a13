#pragma once
// Everything reports/static-levels.md shows, measured: each cell of cells.yaml sized at its family's
// nominal point at tt (sizes, swing, gain, region limits, DC noise margin), the stack headroom of
// every netlist at every corner of corners.yaml, the kit's gain limit (gm/Id), the source
// follower's shift and what the lower-level input shift does to a two-level stack, and the noise
// margins of nm_study at the tt corners.
#include <map>
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "sizing/gmid_limit.h"
#include "sizing/sizer.h"
#include "study/context.h"
#include "study/nm_study.h"

namespace ebcml::study {

struct CellAtTt {
  const cells::Cell* cell = nullptr;
  sizing::SizedPoint sized;
  sizing::Limits limits;
  std::string limits_error;  // the sizer could not bracket I_LOW / I_HIGH (shown in the report)
  nm::CellDcNm nm;  // differential DC sweep
};

struct ShiftTrial {
  std::string label;
  double vdd_v = 0, vls_v = 0;
  bool ok = false;
  std::string error;  // when the cell does not size
  sizing::SizedPoint sized;
};

struct StaticLevels {
  std::string tt;                     // the reference corner
  std::vector<std::string> corners;   // every corner of corners.yaml
  std::vector<CellAtTt> at_tt;        // catalog order
  // netlist cell -> corner -> sized point (headroom); inverter entries share the buffer's netlist
  std::map<std::string, std::map<std::string, sizing::SizedPoint>> by_corner;
  sizing::GmIdLimit gmid;
  std::vector<NmRow> nm;              // nm_study rows at the tt corners
  std::vector<ShiftTrial> shift;      // scl_mux2_r with the lower inputs shifted as a follower would
  std::string shift_cell;
};

StaticLevels measure_static_levels(Context& ctx, const cells::Catalog& cat, const std::vector<std::string>& nm_corners);

}  // namespace ebcml::study
