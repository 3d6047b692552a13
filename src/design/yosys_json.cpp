#include "design/yosys_json.h"

#include <yaml-cpp/yaml.h>

#include <cctype>
#include <set>

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::design {

namespace {

// A bit of the JSON: a net number (2, 3, ...), or a constant, the quoted strings "0" / "1" / "x" /
// "z" (yaml-cpp tags a quoted scalar "!").
bool is_const(const YAML::Node& bit) {
  const std::string s = bit.as<std::string>();
  return bit.Tag() == "!" || s.empty() || !std::isdigit(static_cast<unsigned char>(s[0]));
}

// A plain Verilog identifier (what Yosys keeps from a hand-written netlist; its own names hold '$').
bool simple_name(const std::string& s) {
  if (s.empty() || !(std::isalpha(static_cast<unsigned char>(s[0])) || s[0] == '_')) return false;
  for (char c : s)
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
  return true;
}

}  // namespace

Netlist read_yosys_json(const std::string& json_path, const std::string& top) {
  YAML::Node root;
  try {
    root = YAML::LoadFile(json_path);  // JSON is YAML's flow style
  } catch (const YAML::Exception& e) {
    throw Error(3036, fmt::format("{}: not readable as JSON: {}", json_path, e.what()));
  }
  const auto mod = root["modules"][top];
  if (!mod || !mod.IsMap()) throw Error(3037, fmt::format("{}: no module {}", json_path, top));
  Netlist n;
  n.top = top;
  n.source = json_path;
  std::map<long, std::string> name_of;  // JSON bit -> net name
  for (auto kv : mod["ports"]) {
    Port p;
    p.name = kv.first.as<std::string>();
    const std::string dir = kv.second["direction"].as<std::string>();
    if (dir != "input" && dir != "output")
      throw Error(3038, fmt::format("{}: port {} is {} (only input and output ports)", json_path, p.name, dir));
    p.input = dir == "input";
    const auto bits = kv.second["bits"];
    const bool bus = bits.size() > 1 || kv.second["upto"] || kv.second["offset"];
    p.bus_declared = bus;
    for (size_t i = 0; i < bits.size(); ++i) {
      if (is_const(bits[i]))
        throw Error(3039, fmt::format("{}: port {} bit {} is the constant {} (no tie cell in the library)", json_path, p.name,
                                i, bits[i].as<std::string>()));
      const long b = bits[i].as<long>();
      const std::string net = bus ? fmt::format("{}[{}]", p.name, i) : p.name;
      if (name_of.count(b))
        throw Error(3040, fmt::format("{}: port bits {} and {} are the same net (feed-through ports are not supported)",
                                json_path, name_of[b], net));
      name_of[b] = net;
      p.nets.push_back(net);
    }
    n.ports.push_back(p);
  }
  // Other nets: their own name when Yosys keeps it (a scalar wire of a hand-written netlist), else n<bit>.
  std::set<std::string> used;
  for (auto& [b, name] : name_of) used.insert(name);
  for (auto kv : mod["netnames"]) {
    const std::string name = kv.first.as<std::string>();
    const auto bits = kv.second["bits"];
    if (kv.second["hide_name"].as<int>(1) != 0 || bits.size() != 1 || is_const(bits[0]) || !simple_name(name)) continue;
    const long b = bits[0].as<long>();
    if (!name_of.count(b) && used.insert(name).second) name_of[b] = name;
  }
  auto net = [&](long b) {
    auto it = name_of.find(b);
    if (it != name_of.end()) return it->second;
    std::string name = fmt::format("n{}", b);
    while (!used.insert(name).second) name += "_";
    return name_of[b] = name;
  };
  int k = 0;
  for (auto kv : mod["cells"]) {
    Instance inst;
    const std::string yname = kv.first.as<std::string>();
    // Yosys' own names ($abc$...) become u<k>; a hand-written instance keeps its name.
    inst.name = simple_name(yname) ? yname : fmt::format("u{}", k++);
    inst.cell = kv.second["type"].as<std::string>();
    if (!inst.cell.empty() && inst.cell[0] == '$')
      throw Error(3041, fmt::format("{}: cell {} is the Yosys internal {}, not a library cell", json_path, yname, inst.cell));
    for (auto c : kv.second["connections"]) {
      const std::string pin = c.first.as<std::string>();
      if (c.second.size() != 1)
        throw Error(3042, fmt::format("{}: cell {} ({}) pin {} has {} bits", json_path, yname, inst.cell, pin, c.second.size()));
      if (is_const(c.second[0]))
        throw Error(3043, fmt::format("{}: cell {} ({}) pin {} is tied to the constant {} (no tie cell in the library)",
                                json_path, yname, inst.cell, pin, c.second[0].as<std::string>()));
      inst.pins[pin] = net(c.second[0].as<long>());
    }
    n.insts.push_back(inst);
  }
  // Initial values: `init` is a binary string, MSB first, over the net's bits.
  for (auto kv : mod["netnames"]) {
    const auto init = kv.second["attributes"]["init"];
    if (!init) continue;
    const std::string v = init.as<std::string>();
    const auto bits = kv.second["bits"];
    if (v.size() != bits.size())
      throw Error(3044, fmt::format("{}: net {}: init '{}' has {} bits for {}", json_path, kv.first.as<std::string>(), v,
                              v.size(), bits.size()));
    for (size_t i = 0; i < bits.size(); ++i) {
      const char c = v[v.size() - 1 - i];
      if (is_const(bits[i]) || (c != '0' && c != '1')) continue;
      n.init[net(bits[i].as<long>())] = c == '1';
    }
  }
  return n;
}

}  // namespace ebcml::design
