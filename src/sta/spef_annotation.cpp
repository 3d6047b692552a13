#include "sta/spef_annotation.h"

#include <regex>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::sta {

void require_spef_annotated(const std::string& output, const std::string& log, const std::string& spef) {
  static const std::regex ann_re(R"(Found (\d+) (partially )?unannotated drivers)");
  int found = 0;
  for (auto& l : split_lines(output)) {
    std::smatch m;
    if (!std::regex_search(l, m, ann_re)) continue;
    ++found;
    if (m[1] != "0") throw Error(2610, fmt::format("{}: the SPEF {} leaves drivers unannotated: {}", log, spef, trim(l)));
  }
  if (found != 2) throw Error(2611, fmt::format("{}: no report_parasitic_annotation counts", log));
}

}  // namespace ebcml::sta
