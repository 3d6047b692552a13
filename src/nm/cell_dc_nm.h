#pragma once
// Static levels of a sized cell of cells/ (cells.yaml entry + the sizing parameters) measured by one
// DC sweep in ngspice (decks/cell_dc_transfer.sp): the probe input of the cell kind
// (src/sizing/probe.cpp: the buffer's A, the latch's D with CK = 1, ...) swept around its logic
// threshold, the other inputs held; the two unity-gain (slope −1) points, NM_H, NM_L, NM (book
// §2.2.1, eq. 2.11-2.12), the swing and the gain at the threshold, plus the same gain by an ac
// analysis. The DUT is built by src/cells/testbench.* at the sized point, so the tail bias is the
// sizer's VBN (the cell carries the Iss it was sized for) and the input levels are cells.yaml's.
#include <map>
#include <string>

#include "cells/catalog.h"
#include "nm/dc_nm.h"
#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::nm {

struct CellDcNm {
  DcNmResult r;      // levels, slope −1 points, margins (r.iss_a: supply current at v_i = 0)
  double av_ac = 0;  // |v_o / v_i| of an ac analysis at v_i = 0 (small-signal, not a finite difference)
  double sf_shift_v = 0;  // source-follower cells: v(X) − v(Z) of the falling side at v_i = 0; else 0
};

// `params`: the subckt parameters and vbn/vbs/vsw of the sized point (sizing::SizedPoint::params).
// Bipolar cells (family cml) are swept over ±0.3 V differential / ±0.25 V single-ended in 0.5 mV
// steps, SCL cells over ±0.5 V / ±0.3 V in 1 mV steps (the ranges of default_dc_spec); V_OH and
// V_OL are read at the input's logic levels (v_i = ±Vswing/2 differential, ±Vswing/4 single-ended). Throws
// Error naming the deck on a failed run or a curve that does not invert.
CellDcNm measure_cell_dc_nm(spice::Engine& engine, const kit::Corner& corner, const cells::Cell& cell,
                            const std::map<std::string, double>& params, DcMode mode);

}  // namespace ebcml::nm
