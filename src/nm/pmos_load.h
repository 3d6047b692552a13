#pragma once
// The measured load curve of a cell's PMOS load (decks/pmos_load_iv.sp): the drop across it as a
// function of its current, for the DC transfer of a PMOS-loaded current switch (nm/bipolar_dc.h).
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::nm {

struct LoadCurve {
  std::vector<double> drop_v, current_a;  // ascending
  // The drop at current i (linear interpolation; Error beyond the measured range).
  double drop_at(double i_a) const;
};

// params: the cell's sizes (w_p, l_p, ng_p). Measured at drops 0 ... v_max_v.
LoadCurve measure_pmos_load(spice::Engine& eng, const kit::Corner& corner, const std::map<std::string, double>& params,
                            double v_max_v);

}  // namespace ebcml::nm
