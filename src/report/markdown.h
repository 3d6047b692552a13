#pragma once
// Markdown pipe tables for the short committed reports (reports/*.md).
#include <string>
#include <vector>

namespace ebcml::report {

enum class Align { left, right };

struct Table {
  std::vector<std::string> header;
  std::vector<Align> align;  // per column; missing entries are left-aligned
  std::vector<std::vector<std::string>> rows;
};

// Throws Error when a row has a different number of cells than the header. Cell text has '|'
// escaped and newlines replaced by spaces, so one row stays one line.
std::string markdown_table(const Table& t);

// The trimmed cells of one table row "| a | b |" (GAPS.md, CHECKLIST.md: no escaped pipes); empty
// for a line that is no table row.
std::vector<std::string> markdown_row_cells(const std::string& line);

}  // namespace ebcml::report
