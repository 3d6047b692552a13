#pragma once
// Depletion capacitance of a pn junction for large and small swings (book §1.1.1): the small-signal
// value of eq. (1.9) and the large-signal equivalent K_eq C_j0 of eq. (1.11)-(1.13), the charge
// moved over the swing divided by the swing. Voltages are forward (direct) junction voltages, as in
// Table 4.1. Above fc*phi the depletion formula diverges; there the charge continues with the
// linear capacitance SPICE uses beyond its forward-bias limit FC (the kit's VBIC cards give fc), so
// a forward-biased B-E junction (V_BE,on of eq. 4.5 can pass fc*pe) still gets a finite K.
namespace ebcml::fit {

struct Junction {
  double cj0_f = 0;  // zero-bias capacitance
  double phi_v = 0;  // built-in potential
  double m = 0;      // grading coefficient
  double fc = 0.5;   // forward-bias limit as a fraction of phi
};

// eq. (1.9): C_j(V) / C_j0 at the forward voltage v (v = -V_R).
double cj_ratio(const Junction& j, double v);
// eq. (1.13): K_eq for a swing between forward voltages v1 and v2 (any order); cj_ratio when equal.
double k_eq(const Junction& j, double v1, double v2);

}  // namespace ebcml::fit
