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
//   (base current, so beta_F = I_C/I_B of eq. 1.18 at a bias); rth (self-heating, K/W); vef, ver
//   (forward and reverse Early voltages) and aje, ajc (the depletion charges' smoothing) for VBIC's
//   normalised base charge q_b.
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
  double ikf = 0, vef = 0, ver = 0;  // vef, ver = 0: no Early effect (VBIC's convention)
  double aje = 0, ajc = 0;
  double rth = 0;

  double rb() const { return rbx + rbi; }
  double rc() const { return rcx + rci; }
  // V_BE for a collector current (eq. 4.5 with the emission coefficient: nf V_T ln(I_C/I_S)).
  double vbe_v(double ic_a) const;
  // beta_F = I_C / I_B at the V_BE that carries ic_a (eq. 1.18; VBIC's ideal and non-ideal B-E
  // base currents).
  double beta(double ic_a) const;
  double vt_v() const;  // kT/q at temp_c

  // VBIC's forward transport at a collector current (the B-C diode's reverse transport, is
  // e^(v_bci/nr V_T), is below 1e-12 A at the |v_bci| < 0.3 V of a current switch and is left out):
  //   I_C = I_tf / q_b, I_tf = is (e^(v_bei/(nf V_T)) - 1),
  //   q_b = (q_1 + sqrt(q_1^2 + 4 I_tf/ikf)) / 2 (VBIC's form for its default nkf = 0.5, which the
  //   card does not set), q_1 = 1 + q_de(v_bei)/ver + q_dc(v_bci)/vef,
  // q_de, q_dc the normalised depletion charges of the B-E and B-C junctions. The Early term q_de/ver
  // lowers I_C by about 1/q_1 = 0.85 at the latch's bias and grows with v_bei: the plain
  // nf V_T ln(I_C/is) reads V_BE 3.0-3.8 mV low, and its slope 0.7 mV too steep over 25 uA..1 mA
  // (measured on npn13G2 in ngspice, V_CB = 0, no self-heating).
  struct Transport {
    double vbei_v = 0;  // intrinsic B-E voltage
    double qb = 1;      // normalised base charge
    double ib_a = 0;    // base current (ibei, iben at v_bei)
    double vbe_v = 0;   // terminal V_BE: v_bei + re (I_C + I_B) + (rbx + rbi/q_b) I_B
  };
  // v_bci: the intrinsic B-C voltage (V_B - V_C + rc I_C).
  Transport transport(double ic_a, double vbci_v) const;
};

// Reads the parameters for the corner's HBT section and temperature. Every file is read fresh
// (no cache); errors name the file and line.
NpnParams read_npn_params(const Kit& kit, const Corner& corner, double nx = 1.0);
// The same from explicit files (tests): the corner library and its section, the temperature.
NpnParams read_npn_params(const std::string& corner_lib, const std::string& section, double temp_c, double nx);

}  // namespace ebcml::kit
