#include "xcheck/bench.h"

#include <algorithm>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "kit/corner_vars.h"
#include "liberty/reader.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::xcheck {

namespace {

// A number the library states in prose (its header or a cell's comment), by a pattern with one group.
double stated(const std::string& text, const std::string& pattern, const std::string& path, const std::string& what) {
  std::smatch m;
  if (!std::regex_search(text, m, std::regex(pattern)))
    throw Error(4002, fmt::format("{}: the library does not state {}", path, what));
  return std::stod(m[1].str());
}

// The comments that open a cell's group ("cell (NAME) {" up to its first attribute).
std::string cell_comments(const std::string& text, const std::string& cell, const std::string& path) {
  const std::string open = fmt::format("cell ({}) {{", cell);
  auto at = text.find(open);
  if (at == std::string::npos) throw Error(4003, fmt::format("{}: no group cell ({})", path, cell));
  std::string out;
  std::istringstream in(text.substr(at + open.size()));
  std::string line;
  while (std::getline(in, line)) {
    auto t = trim(line);
    if (t.empty()) continue;
    if (t.rfind("/*", 0) != 0) break;
    out += t + "\n";
  }
  return out;
}

double voltage_of(const liberty::Group& lib, const std::string& name, const std::string& path) {
  for (auto& [k, v] : lib.complex)
    if (k == "voltage_map" && v.size() == 2 && v[0] == name) return std::stod(v[1]);
  throw Error(4004, fmt::format("{}: no voltage_map ({}, ...)", path, name));
}

std::string cell_supply(const liberty::Group& cell, const std::string& path) {
  for (auto* pg : cell.children("pg_pin"))
    if (pg->attr("pg_type").value_or("") == "primary_power") return pg->attr("voltage_name").value_or("");
  throw Error(4005, fmt::format("{}: cell {} has no primary_power pg_pin", path, cell.args.at(0)));
}

// Node of a netlist port in the check's decks: pair X_P/X_N on x_p/x_n (an inverter's output pair
// swapped), the supply on sup, VSS on 0, the biases on their lower-case names.
std::string node(const cells::Cell& c, const std::string& port) {
  if (port == c.family.supply) return "sup";
  if (port == "VSS") return "0";
  std::string p = port;
  if (c.swap_outputs && p.size() > 2 && c.outputs.count(p.substr(0, p.size() - 2)))
    p.back() = p.back() == 'P' ? 'N' : 'P';
  return to_lower(p);
}

}  // namespace

double Bench::settle_s(double cl_f) const {
  return std::max(1.0, rd_ohm() / settle_rd_ref_ohm) * (settle_base_s + settle_ohm * cl_f);
}

deck::Vars Bench::vars() const {
  deck::Vars v = kit::corner_vars(corner);
  v["netlist"] = cell->netlist;
  std::string dut = "XDUT";
  for (auto& port : cell->ports) dut += " " + node(*cell, port);
  v["dut"] = dut + " " + cell->subckt;
  std::string bias = fmt::format("VSUP sup 0 {}\nVBN vbn 0 {}", vsup_v, vbn_v);
  for (auto& port : cell->ports) {
    if (port == "VBS") bias += fmt::format("\nVBS vbs 0 {}", vbs_v);
    // cml_latch_p's PMOS loads: gate at VCC - 1.2 V, as the library header states.
    if (port == "VBP") bias += fmt::format("\nVBP vbp 0 {}", vsup_v - 1.2);
  }
  v["bias"] = bias;
  v["vsup"] = fmt::format("{}", vsup_v);
  return v;
}

const PairLevels& Bench::levels(const std::string& pin) const {
  auto it = inputs.find(pin);
  if (it == inputs.end()) throw Error(4006, fmt::format("{}: cell {} has no input pin {}", lib_path, cell->name, pin));
  return it->second;
}

std::string Bench::held(const std::string& pin, int value) const {
  const auto& l = levels(pin);
  const std::string p = to_lower(pin);
  return fmt::format("V{0}_P {1}_p 0 {2}\nV{0}_N {1}_n 0 {3}", pin, p, value ? l.hi_v : l.lo_v, value ? l.lo_v : l.hi_v);
}

std::vector<Bench> read_benches(const liberty::LibertyFile& lib, const cells::Catalog& catalog,
                                const std::vector<kit::Corner>& corners) {
  const std::string& lib_path = lib.path();
  const std::string text = read_file(lib_path);
  const auto& root = lib.library();
  auto op = root.attr("default_operating_conditions");
  if (!op) throw Error(4007, fmt::format("{}: no default_operating_conditions (the corner)", lib_path));
  const auto& corner = kit::find_corner(corners, *op, lib_path);
  const double load_f = stated(text, R"(load ([0-9.]+) fF per output side)", lib_path, "the constraint load") * 1e-15;
  const double shift_v = stated(text, R"(sit ([0-9.]+) V lower)", lib_path, "the level shift of lower-level pins");
  const std::string settle = R"(Settle time after each event: ([0-9.]+) ns \+ ([0-9.]+) kOhm x load, scaled by R_D / ([0-9.]+) kOhm)";
  const double settle_base_s = stated(text, settle, lib_path, "the settle time after each event") * 1e-9;
  std::smatch m;
  std::regex_search(text, m, std::regex(settle));
  const double settle_ohm = std::stod(m[2].str()) * 1e3, settle_rd_ref_ohm = std::stod(m[3].str()) * 1e3;
  const int chain_stages = static_cast<int>(
      stated(text, R"(chain of the latch itself, ([0-9]+) like latches)", lib_path, "the latch chain's stages"));
  const double accuracy_s =
      stated(text, R"(Constraint values are accurate to \+-([0-9.]+) ps)", lib_path, "the accuracy of its constraints") * 1e-12;
  std::vector<Bench> out;
  for (auto* g : root.children("cell")) {
    const std::string name = g->args.at(0);
    bool known = false;
    for (auto& c : catalog.cells) known = known || c.name == name;
    if (!known) throw Error(4008, fmt::format("{}: cell {} is not in {}", lib_path, name, catalog.path));
    Bench b;
    b.cell = &catalog.cell(name);
    b.corner = corner;
    b.lib_path = lib_path;
    b.vsup_v = voltage_of(root, cell_supply(*g, lib_path), lib_path);
    const std::string notes = cell_comments(text, name, lib_path);
    const std::string where = "cell " + name;
    b.iss_a = stated(notes, R"(Iss = ([0-9.eE+-]+) uA measured)", lib_path, where + " Iss") * 1e-6;
    b.vbn_v = stated(notes, R"(VBN = ([0-9.eE+-]+) V)", lib_path, where + " VBN");
    b.vswing_v = stated(notes, R"(Vswing = ([0-9.eE+-]+) V measured)", lib_path, where + " Vswing");
    if (!b.cell->follower_tails.empty())
      b.vbs_v = stated(notes, R"(VBS = ([0-9.eE+-]+) V)", lib_path, where + " VBS");
    b.constraint_load_f = load_f;
    b.settle_base_s = settle_base_s;
    b.settle_ohm = settle_ohm;
    b.settle_rd_ref_ohm = settle_rd_ref_ohm;
    b.constraint_accuracy_s = accuracy_s;
    b.chain_stages = chain_stages;
    for (auto& pin : b.cell->inputs) {
      const double top = b.vsup_v - (b.cell->input_levels.at(pin) == "lower" ? shift_v : 0.0);
      b.inputs[pin] = {top, top - b.vswing_v / 2};
    }
    out.push_back(std::move(b));
  }
  return out;
}

}  // namespace ebcml::xcheck
