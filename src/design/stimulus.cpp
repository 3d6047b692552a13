#include "design/stimulus.h"

namespace ebcml::design {

Stimulus make_stimulus(const Netlist& n, const std::string& clock_port, int cycles, std::uint32_t seed) {
  Stimulus s;
  s.cycles = cycles;
  for (auto& p : n.ports)
    if (p.input && p.name != clock_port) s.inputs.insert(s.inputs.end(), p.nets.begin(), p.nets.end());
  std::uint32_t x = seed;
  for (int k = 0; k < cycles; ++k) {
    std::vector<bool> v;
    for (size_t i = 0; i < s.inputs.size(); ++i) {
      x ^= x << 13;  // xorshift32 (Marsaglia 2003)
      x ^= x >> 17;
      x ^= x << 5;
      v.push_back((x >> 16) & 1u);
    }
    s.values.push_back(v);
  }
  return s;
}

}  // namespace ebcml::design
