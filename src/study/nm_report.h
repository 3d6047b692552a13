#pragma once
// `ebcml nm`: static levels (use case 4). (a) eq. (2.24) recomputed against the book's Table 2.3 row
// by row at the book's room-temperature V_T; (b) the real cells (nm_study.h: the npn13G2 CML latch
// held transparent, every SCL buffer variant) sized at their family's nominal point and DC-swept in
// ngspice at the tt corners over temperature: the slope -1 points, NM_H, NM_L, NM, compared with
// eq. (2.14)/(2.24) (bipolar) and eq. (2.47) (MOS); the bipolar rows also with the transfer that
// keeps the card's transport (base charge: high injection, Early), resistances and each transistor's
// self-heating (nm/bipolar_dc.h). Printed, and optionally written as markdown and a PNG.
#include <string>
#include <vector>

#include "deck/render.h"
#include "defaults.h"
#include "study/context.h"
#include "study/nm_study.h"

namespace ebcml::study {

struct NmOptions {
  std::string table = deck::project_dir() + "/tests/fixtures/alioto_palumbo_table_2_3.csv";
  std::vector<std::string> corners = defaults::kNmCorners;
  std::vector<std::string> cells = nm_cell_names();
  std::string report, plot;  // "" -> not written
};

// Last line: RESULT table_rows= table_worst_mv= dc_cells= dc_worst_pct= dc_r_worst_pct=
void nm_report(const GlobalOptions& g, const NmOptions& o);

}  // namespace ebcml::study
