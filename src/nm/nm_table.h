#pragma once
// The book's noise-margin table (Table 2.3, book §2.2.2: single-ended CML, NM vs V_SWING at room
// temperature) read from a CSV file, and eq. (2.24) recomputed row by row against it.
#include <string>
#include <vector>

namespace ebcml::nm {

struct NmTableRow {
  double rc_iss_mv = 0, vswing_mv = 0, nm_book_mv = 0;
  int book_line = 0;  // line of the row in the reference text
};

// CSV: '#' comment lines, a header "rc_iss_mv,vswing_mv,nm_mv,book_line", then one row per line.
// Throws Error naming the file and line on a malformed row or an empty table.
std::vector<NmTableRow> load_nm_table(const std::string& csv_path);

struct NmTableCheck {
  double vt_v = 0;
  std::vector<double> nm_formula_mv;  // eq. (2.24) per row
  std::vector<double> err_mv;         // formula − book per row
  size_t worst = 0;                   // row with the largest |err|
  double worst_abs_mv() const;
};

NmTableCheck check_nm_table(const std::vector<NmTableRow>& rows, double vt_v);

// The V_T interval over which every row of the table is reproduced within tol_mv (book values are
// rounded to 1 mV, so tol 0.5 mV asks for exact agreement after rounding); scanned in 1 µV steps
// over [lo_v, hi_v]. Returns {0,0} when no V_T in the range does it.
struct VtRange {
  double lo_v = 0, hi_v = 0;
  bool empty() const { return hi_v <= 0; }
};
VtRange vt_range_reproducing(const std::vector<NmTableRow>& rows, double tol_mv, double lo_v = 0.020,
                             double hi_v = 0.030);

}  // namespace ebcml::nm
