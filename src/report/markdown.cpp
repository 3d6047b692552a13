#include "report/markdown.h"

#include <algorithm>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::report {

namespace {

std::string cell_text(const std::string& s) {
  std::string out;
  for (char c : s) {
    if (c == '|') {
      out += "\\|";
    } else if (c == '\n' || c == '\r') {
      out += ' ';
    } else {
      out += c;
    }
  }
  return out;
}

}  // namespace

std::string markdown_table(const Table& t) {
  const size_t n = t.header.size();
  if (n == 0) throw Error(2812, "markdown table: no columns");
  std::vector<std::vector<std::string>> all;
  all.push_back(t.header);
  for (size_t r = 0; r < t.rows.size(); ++r) {
    if (t.rows[r].size() != n)
      throw Error(2813, fmt::format("markdown table: row {} has {} cells, header has {}", r + 1, t.rows[r].size(), n));
    all.push_back(t.rows[r]);
  }
  std::vector<size_t> width(n, 3);
  for (auto& row : all)
    for (size_t c = 0; c < n; ++c) {
      row[c] = cell_text(row[c]);
      width[c] = std::max(width[c], row[c].size());
    }
  auto align = [&](size_t c) { return c < t.align.size() ? t.align[c] : Align::left; };
  auto line = [&](const std::vector<std::string>& row) {
    std::string s = "|";
    for (size_t c = 0; c < n; ++c)
      s += align(c) == Align::right ? fmt::format(" {:>{}} |", row[c], width[c]) : fmt::format(" {:<{}} |", row[c], width[c]);
    return s + "\n";
  };
  std::string out = line(all[0]);
  out += "|";
  for (size_t c = 0; c < n; ++c)
    out += align(c) == Align::right ? " " + std::string(width[c] - 1, '-') + ": |" : " " + std::string(width[c], '-') + " |";
  out += "\n";
  for (size_t r = 1; r < all.size(); ++r) out += line(all[r]);
  return out;
}

std::vector<std::string> markdown_row_cells(const std::string& line) {
  std::vector<std::string> out;
  const std::string t = trim(line);
  if (t.size() < 2 || t.front() != '|' || t.back() != '|') return out;
  std::string cur;
  for (size_t i = 1; i + 1 < t.size(); ++i) {
    if (t[i] == '|') {
      out.push_back(trim(cur));
      cur.clear();
    } else {
      cur += t[i];
    }
  }
  out.push_back(trim(cur));
  return out;
}

}  // namespace ebcml::report
