#include "sta/c2q_sidecar.h"

#include <algorithm>
#include <filesystem>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace ebcml::sta {

std::string c2q_sidecar_path(const std::string& lib_path) {
  return fs::path(lib_path).replace_extension(".c2q").string();
}

std::optional<double> c2q_model_worst_pct(const std::vector<std::string>& lib_paths) {
  std::optional<double> worst;
  for (auto& lib : lib_paths) {
    std::string path = c2q_sidecar_path(lib);
    if (!fs::exists(path)) continue;
    auto lines = split_lines(read_file(path));
    bool found = false;
    for (size_t i = 0; i < lines.size(); ++i) {
      std::string l = trim(lines[i]);
      if (l.empty() || l[0] == '#') continue;
      auto t = split_ws(l);
      if (t.size() != 2 || t[0] != "c2q_model_worst_pct")
        throw Error(2601, fmt::format("{}:{}: expected 'c2q_model_worst_pct <number|na>'", path, i + 1));
      found = true;
      if (t[1] == "na") continue;
      auto v = parse_number(t[1]);
      if (!v || *v < 0) throw Error(2602, fmt::format("{}:{}: '{}' is not a non-negative number", path, i + 1, t[1]));
      worst = std::max(worst.value_or(0.0), *v);
    }
    if (!found) throw Error(2603, fmt::format("{}: no c2q_model_worst_pct line", path));
  }
  return worst;
}

}  // namespace ebcml::sta
