#pragma once
// Book §6.5, eq. (6.14): an SCL D latch delays like the MUX/XOR gate of the same design loaded by
// CL' = CL + C_input, C_input being the input capacitance of its cross-coupled hold pair (eq. 6.13:
// that pair has the sampling pair's W_n and L_n). The MUX delay comes from our own fit of scl_mux2
// (src/fit, fit_cell: the calculator form, step input); C_input is the measured capacitance of the
// latch's D pin (the sampling pair, same devices as the hold pair). The prediction is compared with
// the measured arc at the grid's smallest input transition (closest to the fit's step input), the
// mean of both output edges (the fit's tau is that mean), at every load of the grid.
#include <string>
#include <vector>

#include "fit/fit_run.h"
#include "liberty/model.h"

namespace ebcml::chr {

struct C2qModelRow {
  double cl_f = 0, cl_eff_f = 0;  // CL and CL' (eq. 6.14)
  double model_s = 0, measured_s = 0;
  double err_pct = 0;  // (model - measured) / measured
};

struct C2qModelTable {
  std::string cell, arc;  // arc: "CK->Q" (rising_edge) or "D->Q" (combinational, transparent)
  std::string fit_cell, fit_form;
  double iss_a = 0, vswing_v = 0, w_n_m = 0, c_input_f = 0, transition_s = 0;
  std::vector<C2qModelRow> rows;
  double worst_pct = 0;  // max |err_pct|
};

// `arc`: the measured Liberty arc (cell_rise / cell_fall over transition x load).
C2qModelTable latch_model_table(const fit::FitResult& mux_fit, const liberty::TimingArc& arc, const std::string& cell,
                                const std::string& arc_name, double iss_a, double vswing_v, double w_n_m,
                                double c_input_f);

}  // namespace ebcml::chr
