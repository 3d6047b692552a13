#include "spice/sweep.h"

#include <algorithm>

#include <fmt/format.h>

#include "deck/render.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::spice {

size_t sweep_size(const SweepSpec& spec) {
  if (spec.columns.empty()) throw Error(1013, fmt::format("sweep {}: no columns", spec.name));
  size_t n = spec.columns.front().values.size();
  for (auto& c : spec.columns)
    if (c.values.size() != n)
      throw Error(1014, fmt::format("sweep {}: column {} has {} values, expected {}", spec.name, c.name, c.values.size(), n));
  return n;
}

std::string point_label(const SweepSpec& spec, size_t row) {
  std::string s;
  for (auto& c : spec.columns) s += fmt::format("{}{}={}", s.empty() ? "" : " ", c.name, format_double(c.values[row]));
  return s;
}

std::string sweep_deck(const SweepSpec& spec, const std::vector<size_t>& rows) {
  std::string base = spec.base_deck;
  // A base deck must leave the control block and .end to the sweep.
  for (auto& line : split_lines(base)) {
    std::string l = to_lower(trim(line));
    if (l == ".end" || l.rfind(".control", 0) == 0)
      throw Error(1015, fmt::format("sweep {}: base deck must not contain '{}'", spec.name, trim(line)));
  }
  std::string d = base;
  if (!d.empty() && d.back() != '\n') d += '\n';
  // The loop is decks/sweep.control; the points' values, the per-point parameter lines and the body
  // are generated here. Each fills whole lines of the template (no final newline).
  const size_t n = rows.size();
  std::vector<std::string> vectors, params, body;
  for (auto& c : spec.columns) {
    vectors.push_back(fmt::format("let pv_{} = vector({})", c.name, std::max<size_t>(n, 2)));
    for (size_t k = 0; k < n; ++k)
      vectors.push_back(fmt::format("let pv_{}[{}] = {}", c.name, k, format_double(c.values[rows[k]])));
    params.push_back(fmt::format("  let p_{0} = pv_{0}[k]", c.name));
    if (c.alter) params.push_back(fmt::format("  alterparam {0} = $&p_{0}", c.name));
  }
  for (auto& line : split_lines(spec.body)) body.push_back("  " + line);
  std::string outs;
  for (auto& o : spec.outputs) outs += fmt::format(" {0}=$&{0}", o);
  auto lines = [](const std::vector<std::string>& v) { return fmt::format("{}", fmt::join(v, "\n")); };
  d += deck::render_file(deck::decks_dir() + "/sweep.control",
                         {{"point_vectors", lines(vectors)},
                          {"points", std::to_string(n)},
                          {"point_params", lines(params)},
                          {"body", lines(body)},
                          {"outputs", outs}});
  return d;
}

}  // namespace ebcml::spice
