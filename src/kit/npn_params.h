#pragma once
// npn13G2's VBIC parameters as the kit's model file states them for one corner: the corner's
// section of cornerHBT.lib (.param vbic_* multipliers, .include of the model file), then the
// subckt npn13G2 of that file (its .param defaults, the .model npn13G2_NX_vbic card and the
// substrate network Rsub/Csub), every expression evaluated for the emitter count Nx and the
// temperature. Nothing is retyped: a parameter the file does not give is an Error naming it.
//
// Names as the VBIC card spells them (book names in brackets, Fig. 4.1 / Table 4.2):
//   re [r_e], rbx + rbi [r_b], rcx + rci [r_c]; cje, pe, me [C_je0, Phi_0be, m_be];
//   cjc (intrinsic B-C, bi-ci) and cjep (extrinsic B-C, bx-cx) with pc, mc [C_bci0, C_bcx0, Phi_0bc,
//   m_bc: VBIC models the split of eq. (4.3) with two junctions instead of XCJC]; cjcp, ps, ms
//   [C_cs0: the collector-substrate junction]; cbeo, cbco the fixed B-E and B-C overlap
//   capacitances; tf [tau_F]; is, nf (eq. 1.17 with the emission coefficient); ibei, nei, iben, nen
//   (base current, so beta_F = I_C/I_B of eq. 1.18 at a bias); rth (self-heating, K/W).
#include <string>

#include "kit/corner.h"
#include "kit/kit.h"

namespace ebcml::kit {

struct NpnParams {
  std::string model_file, corner_section;
  double nx = 1, tnom_c = 27, temp_c = 27;  // the values below are at temp_c (VBIC temperature mapping)
  double re = 0, rbx = 0, rbi = 0, rcx = 0, rci = 0;
  double cje = 0, pe = 0, me = 0, cbeo = 0;
  double cjc = 0, cjep = 0, pc = 0, mc = 0, cbco = 0;
  double cjcp = 0, ps = 0, ms = 0, csub = 0, rsub = 0;
  double fc = 0;  // depletion capacitance forward-bias limit (fraction of the potential)
  double tf = 0;
  double is = 0, nf = 0, ibei = 0, nei = 0, iben = 0, nen = 0;
  double ikf = 0, vef = 0;
  double rth = 0;

  double rb() const { return rbx + rbi; }
  double rc() const { return rcx + rci; }
  // V_BE for a collector current (eq. 4.5 with the emission coefficient: nf V_T ln(I_C/I_S)).
  double vbe_v(double ic_a) const;
  // beta_F = I_C / I_B at the V_BE that carries ic_a (eq. 1.18; VBIC's ideal and non-ideal B-E
  // base currents).
  double beta(double ic_a) const;
  double vt_v() const;  // kT/q at temp_c
};

// Reads the parameters for the corner's HBT section and temperature. Every file is read fresh
// (no cache); errors name the file and line.
NpnParams read_npn_params(const Kit& kit, const Corner& corner, double nx = 1.0);
// The same from explicit files (tests): the corner library and its section, the temperature.
NpnParams read_npn_params(const std::string& corner_lib, const std::string& section, double temp_c, double nx);

}  // namespace ebcml::kit
