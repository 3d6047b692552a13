#pragma once
// Static levels of a differential current-mode cell measured by a DC sweep in ngspice
// (decks/dc_transfer.sp): the two unity-gain (slope −1) points of the transfer curve, NM_H, NM_L
// and NM = min (book §2.2.1, eq. 2.11-2.12), the logic swing and the small-signal gain at the
// threshold, at one corner, single-ended or differential.
//
// What is measured (the input pin A, the output pin Z of a buffer-type cell, ports A_P/A_N and
// Z_P/Z_N; "out_inv" is the output port that falls when A_P rises: Z_N for function "A", Z_P for
// "!A", so the curve is always the inverter's):
//   differential:  v_i = v(A_P) − v(A_N) with both moving oppositely around the common mode,
//                  v_o = v(out_inv) − v(other output); V_SWING = V_OH − V_OL of v_o (= 2·R·I_SS);
//   single-ended:  v_i = v(A_P) − V_REF with A_N held at V_REF, v_o = v(out_inv) − V_REF;
//                  V_SWING of v(out_inv) alone (= R·I_SS).
// V_REF (and the common mode of the differential sweep) is the mid-swing of the cell's own output,
// the level an identical driving gate gives (eq. 2.20). The tail bias is solved in the same
// session for the wanted supply current I_SS with the inputs balanced.
// Conventional labels: NM_H = V_OHmin − V_IHmin, NM_L = V_ILmax − V_OLmax (the book's eq. 2.11
// names them the other way round; NM = min is the same).
#include <map>
#include <optional>
#include <string>

#include "cells/cell_spec.h"
#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::nm {

enum class Device { bipolar, mos };
enum class DcMode { single_ended, differential };

const char* to_string(Device d);
const char* to_string(DcMode m);

struct DcNmSpec {
  cells::CellSpec cell;         // netlist, subckt, ports, pins, supplies_v, bias_v, functions
  Device device = Device::bipolar;
  std::string in_pin = "A";   // differential input pin (ports <in>_P / <in>_N via cell.pins)
  std::string out_pin = "Z";  // differential output pin
  std::string params;         // extra instance parameters, e.g. "nx=4"
  std::string supply_port;    // whose current is I_SS (VCC for CML, VDD for SCL)
  std::string bias_port;      // the tail bias port, solved for iss_a
  double iss_a = 0;           // wanted supply current
  double bias_lo_v = 0, bias_hi_v = 0;  // bias search range (1 mV steps)
  double vcm_drop_v = 0;      // first guess of the input common mode: supply − this
  double range_v = 0;         // differential: v_i swept over ±range_v (each input moves half)
  double range_se_v = 0;      // single-ended: v(A_P) swept over V_REF ± range_se_v
  double step_v = 0;          // sweep step
};

// Defaults for the kit's devices: CML (npn13G2, Iss 1 mA, bias 1.0-1.6 V, ±0.3 V differential and
// ±0.25 V single-ended in 0.5 mV steps), SCL (sg13_lv_nmos, Iss 0.25 mA, bias 0.3-1.0 V, ±0.5 V
// differential and ±0.3 V single-ended in 1 mV steps). Reasons beside the values.
DcNmSpec default_dc_spec(Device d);

struct DcNmResult {
  std::string cell, corner, deck_name;
  Device device = Device::bipolar;
  DcMode mode = DcMode::differential;
  double temp_c = 0;
  double vbias_v = 0, iss_a = 0, vmid_v = 0;
  double voh_v = 0, vol_v = 0, vswing_v = 0;  // relative to V_REF (single-ended) or differential
  double vil_v = 0, vih_v = 0, voh_min_v = 0, vol_max_v = 0;
  double av = 0;  // |slope| at v_i = 0
  double nm_h_v = 0, nm_l_v = 0, nm_v = 0;
};

// Renders decks/dc_transfer.sp for the cell at the corner and runs it through the engine (cache).
// The corner fixes VDD and VCC (supply ports named so); other supplies and bias ports keep the
// cell's values. Throws Error naming the netlist for a missing subckt, a port mismatch or an
// undriven port, and naming the deck for a failed run (no slope −1 point, a device outside its
// rating, no convergence).
DcNmResult measure_dc_nm(spice::Engine& engine, const kit::Corner& corner, const DcNmSpec& spec, DcMode mode);

// The book's prediction for a measured result: eq. (2.14)/(2.24) at the measured V_SWING and
// V_T = kT/q of the corner (bipolar, both modes); eq. (2.47) at the measured differential V_SWING
// and A_V (MOS, differential). nullopt where the book gives no formula (MOS single-ended).
std::optional<double> nm_formula_v(const DcNmResult& r);

// The measurement `key` of a DC transfer deck; an Error naming the deck when it printed none.
double measured(const DcNmResult& r, const std::map<std::string, double>& meas, const char* key);
// Levels, unity-gain points (eq. 2.11), gain at the threshold and NM (eq. 2.12) from the measurements
// of decks/dc_transfer.sp or decks/cell_dc_transfer.sp; an Error when the curve does not invert.
void read_transfer(DcNmResult& r, const std::map<std::string, double>& meas);

// A cell on a buffer netlist (ports A_P A_N Z_P Z_N <supply> VSS <bias>, Z_P rising with A_P):
// function "A" is the buffer; "!A" is the inverter, the same netlist with its outputs swapped
// (pin Z = (Z_N, Z_P)).
cells::CellSpec buffer_cell(const std::string& name, const std::string& netlist, const std::string& subckt,
                          const std::string& supply_port, double supply_v, const std::string& bias_port,
                          double bias_v, const std::string& function = "A");

}  // namespace ebcml::nm
