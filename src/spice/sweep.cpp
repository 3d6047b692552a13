#include "spice/sweep.h"

#include <algorithm>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::spice {

size_t sweep_size(const SweepSpec& spec) {
  if (spec.columns.empty()) throw Error(fmt::format("sweep {}: no columns", spec.name));
  size_t n = spec.columns.front().values.size();
  for (auto& c : spec.columns)
    if (c.values.size() != n)
      throw Error(fmt::format("sweep {}: column {} has {} values, expected {}", spec.name, c.name, c.values.size(), n));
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
      throw Error(fmt::format("sweep {}: base deck must not contain '{}'", spec.name, trim(line)));
  }
  std::string d = base;
  if (!d.empty() && d.back() != '\n') d += '\n';
  d += ".control\n";
  // One thread per session: the pool runs one session per core, and ngspice's own OpenMP threads
  // (two unless told) spin against each other when there are more threads than cores.
  d += "set num_threads=1\n";
  // Point vectors are made before any analysis, so they live in the const plot and survive the
  // `destroy all` that clears each point's results.
  const size_t n = rows.size();
  // ngspice refuses to index a length-1 vector ("indexing a scalar"): give it at least two slots.
  for (auto& c : spec.columns) {
    d += fmt::format("let pv_{} = vector({})\n", c.name, std::max<size_t>(n, 2));
    for (size_t k = 0; k < n; ++k) d += fmt::format("let pv_{}[{}] = {}\n", c.name, k, format_double(c.values[rows[k]]));
  }
  d += "let k = 0\n";
  d += fmt::format("while k < {}\n", n);
  d += "  echo \"BEGIN $&k\"\n";
  for (auto& c : spec.columns) {
    d += fmt::format("  let p_{0} = pv_{0}[k]\n", c.name);
    if (c.alter) d += fmt::format("  alterparam {0} = $&p_{0}\n", c.name);
  }
  d += "  reset\n";
  for (auto& line : split_lines(spec.body)) d += "  " + line + "\n";
  std::string outs;
  for (auto& o : spec.outputs) outs += fmt::format(" {0}=$&{0}", o);
  d += fmt::format("  echo \"POINT $&k{}\"\n", outs);
  d += "  destroy all\n";
  d += "  let k = k + 1\n";
  d += "end\n";
  d += "quit\n";
  d += ".endc\n.end\n";
  return d;
}

}  // namespace ebcml::spice
