#include "xcheck/stimulus.h"

#include <algorithm>
#include <cmath>
#include <regex>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::xcheck {

double pin_v(const Bench& b, const std::string& pin, char side, int value) {
  const auto& l = b.levels(pin);
  const bool high = (side == 'p') == (value != 0);
  return high ? l.hi_v : l.lo_v;
}

std::string pwl(const Bench& b, const std::string& pin, char side, int from, const std::vector<Ramp>& ramps) {
  std::string s = fmt::format("pwl(0 {:.6g}", pin_v(b, pin, side, from));
  int at = from;
  for (auto& r : ramps) {
    s += fmt::format(" {:.12g} {:.6g} {:.12g} {:.6g}", r.centre_s - r.full_s / 2, pin_v(b, pin, side, at),
                     r.centre_s + r.full_s / 2, pin_v(b, pin, side, r.to));
    at = r.to;
  }
  return s + ")";
}

std::string pair_sources(const Bench& b, const std::string& pin, int from, const std::vector<Ramp>& ramps) {
  const std::string n = to_lower(pin);
  return fmt::format("V{0}_P {1}_p 0 {2}\nV{0}_N {1}_n 0 {3}\n", pin, n, pwl(b, pin, 'p', from, ramps),
                     pwl(b, pin, 'n', from, ramps));
}

void edge_vars(deck::Vars& v, const Bench& b, const std::string& pin, bool rise) {
  const auto& in = b.levels(pin);
  const double from = rise ? in.lo_v : in.hi_v, to = rise ? in.hi_v : in.lo_v;
  v["in_p"] = to_lower(pin) + "_p";
  v["in_n"] = to_lower(pin) + "_n";
  v["in_p0"] = fmt::format("{:.9g}", from);
  v["in_p1"] = fmt::format("{:.9g}", to);
  v["in_n0"] = fmt::format("{:.9g}", to);
  v["in_n1"] = fmt::format("{:.9g}", from);
}

std::string held_lines(const Bench& b, const std::map<std::string, int>& state, const std::string& except,
                       std::string& text) {
  for (auto& [pin, v] : state)
    if (pin != "IQ" && !b.inputs.count(pin))
      throw Error(4043, fmt::format("{}: cell {}: state names {}, which is no input", b.lib_path, b.cell->name, pin));
  std::string s;
  for (auto& pin : b.cell->inputs) {
    if (pin == except) continue;
    auto it = state.find(pin);
    if (it == state.end())
      throw Error(4044, fmt::format("{}: cell {}: input {} has no value in the state", b.lib_path, b.cell->name, pin));
    s += b.held(pin, it->second) + "\n";
    text += fmt::format("{}{}={}", text.empty() ? "" : " ", pin, it->second);
  }
  if (text.empty()) text = "(no other input)";
  return s;
}

std::string load_lines(const Bench& b, double cl_f) {
  std::string s;
  for (auto& [out, fn] : b.cell->outputs) {
    const std::string n = to_lower(out);
    s += fmt::format("CL_{0}_P {1}_p 0 {2:.6g}\nCL_{0}_N {1}_n 0 {2:.6g}\n", out, n, cl_f);
  }
  return s;
}

int stored_for(const Bench& b, const std::string& output, int q) {
  auto it = b.cell->outputs.find(output);
  if (it == b.cell->outputs.end())
    throw Error(4084, fmt::format("{}: cell {} has no output {}", b.lib_path, b.cell->name, output));
  if (it->second == "IQ") return q;
  if (it->second == "IQN") return 1 - q;
  throw Error(4085, fmt::format("{}: cell {}: output {} has function \"{}\", neither IQ nor IQN", b.lib_path, b.cell->name,
                                output, it->second));
}

std::string first_output(const Bench& b) {
  if (b.cell->outputs.empty()) throw Error(4086, fmt::format("{}: cell {} has no output", b.lib_path, b.cell->name));
  return b.cell->outputs.begin()->first;
}

bool is_latch(const Bench& b) {
  if (b.cell->sequential == "latch") return true;
  if (b.cell->sequential == "ff") return false;
  throw Error(4087, fmt::format("{}: cell {} is neither a latch nor a flip-flop", b.lib_path, b.cell->name));
}

void require_master_pair(const Bench& b) {
  static const std::regex p(R"(\bM_P\b)"), n(R"(\bM_N\b)");
  const std::string text = read_file(b.cell->netlist);
  if (!std::regex_search(text, p) || !std::regex_search(text, n))
    throw Error(4063, fmt::format("{}: flip-flop {} has no master pair M_P/M_N (the nodes its stored value is steered on)",
                                  b.cell->netlist, b.cell->name));
}

double bisection_step_s(const Bench& b, double fastest_transition_s) {
  return std::clamp(0.25 * fastest_transition_s, 0.5e-12, b.cell->bipolar() ? 1e-12 : 5e-12);
}

std::string time_text(double t_s) { return fmt::format("{:.12g}", t_s); }

double value(const std::map<std::string, double>& m, const std::string& key, const std::string& where) {
  auto it = m.find(key);
  if (it == m.end()) throw Error(4045, fmt::format("{}: the run printed no {}", where, key));
  return it->second;
}

std::map<std::string, double> run_stepped(spice::Engine& eng, const std::string& tpl, deck::Vars v, double tmax_s,
                                          const std::string& name) {
  const double scale[] = {1.0, 1.0 / std::sqrt(2.0), 0.5};
  for (size_t k = 0;; ++k) {
    v["tmax"] = fmt::format("{:.6g}", tmax_s * scale[k]);
    try {
      return eng.measure(deck::render_file(tpl, v), name);
    } catch (const Error& e) {
      if (k + 1 == std::size(scale) || std::string(e.what()).find("timestep too small") == std::string::npos) throw;
    }
  }
}

}  // namespace ebcml::xcheck
