#include "report/gaps.h"

#include <set>

#include <fmt/format.h>

#include "deck/render.h"
#include "report/markdown.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::report {

std::string default_gaps_path() { return deck::project_dir() + "/GAPS.md"; }

std::vector<Gap> load_gaps(const std::string& path) {
  std::vector<Gap> out;
  std::set<std::string> ids;
  auto lines = split_lines(read_file(path));
  bool header_seen = false;
  for (size_t i = 0; i < lines.size(); ++i) {
    auto c = markdown_row_cells(lines[i]);
    if (c.empty()) continue;
    if (!header_seen) {
      if (c.size() != 7 || c[0] != "id")
        throw Error(2801, fmt::format("{}:{}: expected the header | id | figure | bound | measured | command | issue | key |",
                                path, i + 1));
      header_seen = true;
      continue;
    }
    if (c[0].find_first_not_of("-: ") == std::string::npos) continue;  // the |---| line
    if (c.size() != 7) throw Error(2802, fmt::format("{}:{}: a row needs 7 cells, has {}", path, i + 1, c.size()));
    Gap g{c[0], c[1], c[2], c[3], c[4], c[5], c[6]};
    if (g.id.size() < 2 || g.id[0] != 'G') throw Error(2803, fmt::format("{}:{}: id '{}' is not Gn", path, i + 1, g.id));
    if (!ids.insert(g.id).second) throw Error(2804, fmt::format("{}:{}: id {} repeated", path, i + 1, g.id));
    for (auto* f : {&g.figure, &g.bound, &g.measured, &g.command})
      if (f->empty()) throw Error(2805, fmt::format("{}:{}: row {} has an empty cell", path, i + 1, g.id));
    if (g.key != "-" && g.key.rfind("check:", 0) != 0)
      throw Error(2806, fmt::format("{}:{}: key '{}' is neither '-' nor check:<field>", path, i + 1, g.key));
    out.push_back(g);
  }
  if (!header_seen) throw Error(2807, fmt::format("{}: no table of unmet figures", path));
  return out;
}

std::optional<Gap> gap_for(const std::vector<Gap>& gaps, const std::string& field) {
  for (auto& g : gaps)
    if (g.key == "check:" + field) return g;
  return std::nullopt;
}

std::vector<std::string> judge_fields(const std::vector<BoundedField>& fields, const std::vector<Gap>& gaps,
                                      std::vector<std::string>* known) {
  std::vector<std::string> failures;
  for (auto& f : fields) {
    if (f.passes()) continue;
    const char* rel = f.side == Side::lower ? ">=" : f.side == Side::both ? "|x| <=" : "<=";
    std::string what = fmt::format("{}={} (bound {} {})", f.field, format_double(f.value), rel, format_double(f.bound));
    if (auto g = gap_for(gaps, f.field)) {
      if (known) known->push_back(fmt::format("{} -> GAPS.md#{}", what, g->id));
    } else {
      failures.push_back(what + " and no row in GAPS.md");
    }
  }
  return failures;
}

}  // namespace ebcml::report
