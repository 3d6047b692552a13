#include "char/pin_cap.h"

#include <algorithm>

#include <fmt/format.h>

#include "char/stimulus.h"
#include "char/tran_arc.h"
#include "char/sweep_retry.h"
#include "deck/render.h"
#include "util/error.h"
#include "util/median.h"

namespace ebcml::chr {

PinCap measure_pin_cap(spice::Engine& eng, const cells::CellSpec& c, const std::string& pin,
                       const std::map<std::string, bool>& side, const CharOptions& o) {
  std::string output;
  for (auto& p : c.pins)
    if (!p.input) {
      output = p.name;
      break;
    }
  if (output.empty()) throw Error(2275, fmt::format("{}: cell {} has no output", c.netlist, c.name));
  // Smallest, middle and largest load: the Miller charge that arrives during the ramp depends on
  // how far the output moves meanwhile.
  std::vector<double> loads = {o.loads_f.front(), o.loads_f[o.loads_f.size() / 2], o.loads_f.back()};
  loads.erase(std::unique(loads.begin(), loads.end()), loads.end());
  auto spec = tran_arc_spec(c, pin, output, side, o.transitions_s, loads, "pin_cap.control", "pin_cap", o);
  spec.outputs = {"ebc_q1", "ebc_q2", "ebc_q1l", "ebc_q2l"};
  auto res = sweep_with_step_retry(eng, spec);
  auto in = input_nodes(c, c.pin(pin));
  const double dv = in.lp.v1 - in.lp.v0;
  std::vector<double> r, f, rl, fl;
  for (size_t k = 0; k < res.points.size(); ++k) {
    const auto& p = res.points[k];
    if (!p.ok) throw Error::passed(p.error);
    auto get = [&](const char* key) {
      auto it = p.values.find(key);
      if (it == p.values.end())
        throw Error(2276, fmt::format("{}/tran_arc.sp [{}]: point {}: no value for {}", deck::decks_dir(), spec.name, k, key));
      return it->second;
    };
    // i(VIN_P) is the current into the source's + terminal: the pin receives -i.
    r.push_back(-get("ebc_q1") / dv);
    f.push_back(get("ebc_q2") / dv);
    rl.push_back(-get("ebc_q1l") / dv);
    fl.push_back(get("ebc_q2l") / dv);
  }
  return {median(r), median(f), median(rl), median(fl)};
}

}  // namespace ebcml::chr
