#include "report/checklist.h"

#include <set>

#include <fmt/format.h>

#include "deck/render.h"
#include "report/markdown.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::report {

namespace {

const std::set<std::string> kStatuses = {"met", "not met", "not built"};

std::vector<std::string> gap_ids(const std::string& cell, const std::string& where) {
  std::vector<std::string> ids;
  if (cell == "-") return ids;
  std::string spaced = cell;
  for (char& ch : spaced)
    if (ch == ',') ch = ' ';
  for (auto& id : split_ws(spaced)) {
    if (id.size() < 2 || id[0] != 'G' || id.find_first_not_of("0123456789", 1) != std::string::npos)
      throw Error(2814, fmt::format("{}: gap '{}' is not Gn (a list is 'G4, G23'; none is '-')", where, id));
    ids.push_back(id);
  }
  return ids;
}

}  // namespace

std::string default_checklist_path() { return deck::project_dir() + "/CHECKLIST.md"; }

std::vector<ChecklistRow> load_checklist(const std::string& path) {
  std::vector<ChecklistRow> out;
  std::set<std::string> ids;
  const auto lines = split_lines(read_file(path));
  bool header_seen = false;
  for (size_t i = 0; i < lines.size(); ++i) {
    const auto c = markdown_row_cells(lines[i]);
    if (c.empty()) continue;
    const std::string where = fmt::format("{}:{}", path, i + 1);
    if (!header_seen) {
      if (c.size() != 6 || c[0] != "id")
        throw Error(2815, where + ": expected the header | id | area | item | status | command | gaps |");
      header_seen = true;
      continue;
    }
    if (c[0].find_first_not_of("-: ") == std::string::npos) continue;  // the |---| line
    if (c.size() != 6) throw Error(2816, fmt::format("{}: a row needs 6 cells, has {}", where, c.size()));
    ChecklistRow r{c[0], c[1], c[2], c[3], c[4], gap_ids(c[5], where), static_cast<int>(i + 1)};
    if (r.id.size() < 2 || r.id[0] != 'C') throw Error(2817, fmt::format("{}: id '{}' is not Cn", where, r.id));
    if (!ids.insert(r.id).second) throw Error(2818, fmt::format("{}: id {} repeated", where, r.id));
    if (!kStatuses.count(r.status))
      throw Error(2819, fmt::format("{}: row {} status '{}' is none of met, not met, not built", where, r.id, r.status));
    if (r.area.empty() || r.item.empty() || r.command.empty())
      throw Error(2820, fmt::format("{}: row {} has an empty cell", where, r.id));
    out.push_back(r);
  }
  if (!header_seen) throw Error(2821, fmt::format("{}: no checklist table", path));
  return out;
}

std::vector<std::string> checklist_problems(const std::vector<ChecklistRow>& rows, const std::vector<Gap>& gaps,
                                            const std::string& checklist_path) {
  std::set<std::string> listed;
  for (auto& g : gaps) listed.insert(g.id);
  std::vector<std::string> out;
  for (auto& r : rows) {
    const std::string where = fmt::format("{}:{}: {} ({})", checklist_path, r.line, r.id, r.status);
    if (r.status == "met") {
      for (auto& id : r.gaps)
        if (listed.count(id)) out.push_back(fmt::format("{} points to {}, still in GAPS.md", where, id));
      continue;
    }
    if (r.gaps.empty()) out.push_back(where + " points to no row of GAPS.md");
    for (auto& id : r.gaps)
      if (!listed.count(id)) out.push_back(fmt::format("{} points to {}, which GAPS.md does not hold", where, id));
  }
  return out;
}

}  // namespace ebcml::report
