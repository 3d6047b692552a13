#include "nm/nm_table.h"

#include <cmath>

#include <fmt/format.h>

#include "nm/noise_margin.h"
#include "util/error.h"
#include "util/number_check.h"
#include "util/text.h"

namespace ebcml::nm {

namespace {
// A book's line number: the reference texts run to some 30,000 lines; far beyond is a typo (and an
// int cannot hold 1e300).
constexpr double kMaxBookLine = 1e6;
}  // namespace

std::vector<NmTableRow> load_nm_table(const std::string& csv_path) {
  std::vector<NmTableRow> rows;
  bool header = false;
  auto lines = split_lines(read_file(csv_path));
  for (size_t i = 0; i < lines.size(); ++i) {
    std::string l = trim(lines[i]);
    if (l.empty() || l[0] == '#') continue;
    std::vector<std::string> f;
    size_t start = 0;
    for (size_t p = 0; p <= l.size(); ++p)
      if (p == l.size() || l[p] == ',') {
        f.push_back(trim(l.substr(start, p - start)));
        start = p + 1;
      }
    if (!header) {
      if (f != std::vector<std::string>{"rc_iss_mv", "vswing_mv", "nm_mv", "book_line"})
        throw Error(2015, fmt::format("{}:{}: expected header rc_iss_mv,vswing_mv,nm_mv,book_line", csv_path, i + 1));
      header = true;
      continue;
    }
    if (f.size() != 4) throw Error(2016, fmt::format("{}:{}: expected 4 fields, got {}", csv_path, i + 1, f.size()));
    NmTableRow r;
    double* dst[3] = {&r.rc_iss_mv, &r.vswing_mv, &r.nm_book_mv};
    for (int k = 0; k < 3; ++k) {
      auto v = parse_number(f[static_cast<size_t>(k)]);
      if (!v || !(*v > 0)) throw Error(2017, fmt::format("{}:{}: '{}' is not a positive number", csv_path, i + 1, f[k]));
      check_number(*v, f[k], defaults::kVoltage_mV, fmt::format("{}:{}", csv_path, i + 1));
      *dst[k] = *v;
    }
    auto line = parse_number(f[3]);
    if (!line || *line < 1 || *line > kMaxBookLine) throw Error(2018, fmt::format("{}:{}: book_line '{}' is not a line number", csv_path, i + 1, f[3]));
    r.book_line = static_cast<int>(*line);
    rows.push_back(r);
  }
  if (rows.empty()) throw Error(2019, fmt::format("{}: no table rows", csv_path));
  return rows;
}

double NmTableCheck::worst_abs_mv() const { return err_mv.empty() ? 0.0 : std::fabs(err_mv[worst]); }

NmTableCheck check_nm_table(const std::vector<NmTableRow>& rows, double vt_v) {
  NmTableCheck c;
  c.vt_v = vt_v;
  for (size_t i = 0; i < rows.size(); ++i) {
    double nm = nm_bipolar_v(rows[i].vswing_mv * 1e-3, vt_v) * 1e3;  // eq. (2.24)
    c.nm_formula_mv.push_back(nm);
    c.err_mv.push_back(nm - rows[i].nm_book_mv);
    if (std::fabs(c.err_mv[i]) > std::fabs(c.err_mv[c.worst])) c.worst = i;
  }
  return c;
}

VtRange vt_range_reproducing(const std::vector<NmTableRow>& rows, double tol_mv, double lo_v, double hi_v) {
  VtRange r;
  const double step = 1e-6;
  for (long k = 0; lo_v + k * step <= hi_v; ++k) {
    double vt = lo_v + k * step;
    if (check_nm_table(rows, vt).worst_abs_mv() > tol_mv) continue;
    if (r.empty()) r.lo_v = vt;
    r.hi_v = vt;
  }
  return r;
}

}  // namespace ebcml::nm
