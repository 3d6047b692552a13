#include "util/number_check.h"

#include <cmath>
#include <cstdlib>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml {

std::string number_problem(double value, const std::string& text, const defaults::Magnitude& m) {
  if (!std::isfinite(value)) return fmt::format("{} is not a finite number", text);
  if (std::fabs(value) > m.max_abs)  // gate: number.magnitude
    return fmt::format("{} is out of range: |x| at most {:g}{}{}", text, m.max_abs, *m.unit ? " " : "", m.unit);
  return "";
}

void check_number(double value, const std::string& text, const defaults::Magnitude& m, const std::string& where) {
  if (auto cause = number_problem(value, text, m); !cause.empty()) throw Error(413, fmt::format("{}: {}", where, cause));
}

std::optional<double> read_number(std::string_view text) {
  if (auto v = parse_number(text)) return v;
  const std::string t = trim(text);
  char* end = nullptr;
  const double v = std::strtod(t.c_str(), &end);
  if (t.empty() || *end != '\0') return std::nullopt;
  return v;
}

}  // namespace ebcml
