#pragma once
// What `ebcml nm` and `ebcml static-levels` share: (a) eq. (2.24) against the book's Table 2.3;
// (b) the real cells sized by src/sizing at their family's nominal point at each corner, then
// DC-swept (nm::measure_cell_dc_nm): the npn13G2 CML latch held transparent (CK = 1, D -> Q: the
// library's CML inverter stage) single-ended and differential, and every SCL buffer variant
// differential, against eq. (2.14)/(2.24) (bipolar) and eq. (2.47) (MOS).
#include <optional>
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "nm/bipolar_dc.h"
#include "nm/cell_dc_nm.h"
#include "nm/nm_table.h"
#include "report/markdown.h"
#include "sizing/sizer.h"
#include "study/context.h"

namespace ebcml::study {

struct Table23 {
  std::vector<nm::NmTableRow> rows;
  nm::NmTableCheck check;
  report::Table table;
  std::string note;
};
Table23 table_2_3(const std::string& csv_path);

// The default set of `ebcml nm`.
std::vector<std::string> nm_cell_names();

struct NmRow {
  std::string cell;
  sizing::SizedPoint sized;
  nm::CellDcNm m;
  std::optional<double> formula_v;
  std::optional<nm::BipolarDc> with_r;  // bipolar: the transfer from the kit's card (nm/bipolar_dc.h)
  std::optional<double> err_pct() const;
  std::optional<double> err_r_pct() const;     // NM with resistances vs measured
  std::optional<double> err_r_av_pct() const;  // gain with resistances vs measured
};

// Sizes each (cell, corner) once at the family's nominal point and sweeps it in the modes of its
// device; runs in the context's pool. The first error stops it (naming the deck).
std::vector<NmRow> run_nm_cells(Context& ctx, const cells::Catalog& cat, const std::vector<std::string>& cells,
                                const std::vector<std::string>& corners);

// Rows in the order given; the note says what is measured and how the formula is evaluated.
report::Table nm_rows_table(const std::vector<NmRow>& rows);
std::string nm_rows_note();

// Worst |NM_dc − NM_formula|/NM_formula (%) of the bipolar rows at `corner`.
double bipolar_worst_pct(const std::vector<NmRow>& rows, const std::string& corner);
// Worst error (%) of the bipolar transfer with resistances over all rows: NM and gain.
double bipolar_r_worst_pct(const std::vector<NmRow>& rows);

// Runs jobs in the pool and throws the first error (with the count of the others).
void run_jobs(Context& ctx, const std::vector<std::function<void()>>& jobs, const std::string& label);

}  // namespace ebcml::study
