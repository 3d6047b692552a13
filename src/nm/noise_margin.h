#pragma once
// Closed-form noise margins of current-mode inverters (book ch. 2) and the thermal voltage.
// All voltages in volts. "vswing_v" is the logic swing V_SWING as the book uses it in each formula:
// the differential swing 2·R·I_SS (eq. 2.9, 2.43) for differential gates, R_C·I_SS (eq. 2.19) for
// the single-ended bipolar gate.
#include "defaults.h"

namespace ebcml::nm {

using defaults::kBoltzmannOverCharge_VperK;  // k/q

// The book's room temperature: "at room temperature (i.e., by assuming V_T ≈ 25 mV)" (book §2.2.1,
// the example of Fig. 2.2); Tables 2.2 and 2.3 are computed with it (checked row by row in
// tests/unit/test_noise_margin.cpp). 25 mV is kT/q at 290.1 K (17 °C), not 300 K (25.85 mV).
inline constexpr double kBookRoomVt_v = 0.025;

double thermal_voltage_v(double temp_c);  // kT/q at temp_c (°C)

// --- bipolar CML/ECL (book §2.2) ---
// The ideal transfer curve is v_o = -(V_SWING/2)·tanh(v_i/(2·V_T)), v_i measured from the logic
// threshold: eq. (2.5) differential (V_SWING = 2·R_C·I_SS) and eq. (2.21) single-ended with
// V_REF at mid-swing (V_SWING = R_C·I_SS), so one set of functions serves both.
//
// Eq. (2.13)/(2.23): V_IHmin ≈ V_T·ln(V_SWING/V_T − 2) from the threshold, assuming
// V_ILmax < −2·V_T. Needs V_SWING > 3·V_T (ln > 0); throws Error otherwise.
double vih_bipolar_v(double vswing_v, double vt_v);
// Eq. (2.14) = (2.24): NM = V_SWING/2 − V_T·ln(V_SWING/V_T − 2), with V_OHmin ≈ V_OH.
double nm_bipolar_v(double vswing_v, double vt_v);
// The same ideal curve solved without the two approximations: slope −1 at
// v_i = ±2·V_T·acosh(sqrt(V_SWING/(4·V_T))) and V_OHmin read on the curve. Needs gain
// A_V = V_SWING/(4·V_T) > 1 (eq. 2.10/2.22); throws Error otherwise. Used to check that the DC
// extraction in ngspice finds the right points on a curve whose answer is known.
double nm_bipolar_ideal_curve_v(double vswing_v, double vt_v);

// --- MOS SCL (book §2.4.3) ---
// Assumptions of eq. (2.40)-(2.47): differential input and output (v_i = v_i1 − v_i2,
// v_o = v_o1 − v_o2, V_SWING = 2·R_D·I_SS); square-law NMOS pair in saturation (eq. 2.30, with an
// effective mobility) fed by an ideal tail current; the load a linear resistor R_D (PMOS in triode,
// eq. 2.38, or a physical resistor); M1-M2 out of triode, R_D·I_SS ≤ V_Tn (eq. 2.45); a curve
// symmetric about v_i = 0, so NM_L = NM_H. A_V is the small-signal gain magnitude at v_i = 0
// (eq. 2.44), so μ·Cox·W/L never appears: 2·I_SS/(μCox·W/L) = 2·(R_D·I_SS/A_V)².
//
// Eq. (2.46), first (exact) line: V_IHmin of the square-law curve (2.40). Needs A_V > 1.
double vih_mos_v(double vswing_v, double av);
// Eq. (2.47), first form: NM = R_D·I_SS·(1 − (√2/A_V)·sqrt(1 − 1/(√2·A_V))), which takes the
// approximate second line of (2.46) (A_V ≫ 1/√8) and V_OHmin ≈ V_OH = R_D·I_SS.
double nm_mos_v(double vswing_v, double av);
// Eq. (2.47), second form: (V_SWING/2)·(1 − √2/A_V), for A_V ≫ 1/√2.
double nm_mos_simple_v(double vswing_v, double av);

}  // namespace ebcml::nm
