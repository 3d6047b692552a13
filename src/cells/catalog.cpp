#include "cells/catalog.h"

#include <filesystem>
#include <set>

#include <fmt/format.h>


#include "deck/render.h"
#include "util/error.h"
#include "util/text.h"
#include "util/yaml.h"

namespace fs = std::filesystem;

namespace ebcml::cells {

const Cell& Catalog::cell(const std::string& name) const {
  for (auto& c : cells)
    if (c.name == name) return c;
  std::string known;
  for (auto& c : cells) known += (known.empty() ? "" : " ") + c.name;
  throw Error(1401, fmt::format("{}: unknown cell '{}' (known: {})", path, name, known));
}

std::string default_catalog_path() { return deck::project_dir() + "/cells/cells.yaml"; }

std::vector<std::pair<int, std::string>> logical_lines(const std::string& path) {
  auto lines = split_lines(read_file(path));
  std::vector<std::pair<int, std::string>> logical;
  for (size_t i = 0; i < lines.size(); ++i) {
    std::string l = trim(lines[i]);
    if (l.empty() || l[0] == '*') continue;
    if (auto semi = l.find(';'); semi != std::string::npos) l = trim(l.substr(0, semi));
    if (l[0] == '+') {
      if (logical.empty()) throw Error(1402, fmt::format("{}:{}: continuation line before any statement", path, i + 1));
      logical.back().second += " " + l.substr(1);
    } else {
      logical.emplace_back(static_cast<int>(i + 1), l);
    }
  }
  return logical;
}

double param_value(const Cell& cell, const std::string& text, const std::string& where) {
  std::string t = text;
  if (!t.empty() && (t.front() == '{' || t.front() == '\'')) t = t.substr(1, t.size() - 2);
  if (auto v = parse_number(t)) return *v;
  auto it = cell.default_params.find(to_lower(trim(t)));
  if (it == cell.default_params.end())
    throw Error(1403, fmt::format("{}: {}: parameter value '{}' is neither a number nor a subckt default", cell.netlist,
                            where, text));
  return it->second;
}

Subckt parse_subckt_file(const std::string& path) {
  const auto logical = logical_lines(path);
  Subckt s;
  int subckt_line = 0;
  bool ended = false;
  for (auto& [ln, text] : logical) {
    auto toks = split_ws(text);
    std::string kw = to_lower(toks[0]);
    if (kw == ".subckt") {
      if (subckt_line) throw Error(1404, fmt::format("{}:{}: second .subckt (one cell per file)", path, ln));
      if (toks.size() < 3) throw Error(1405, fmt::format("{}:{}: .subckt without name or ports", path, ln));
      subckt_line = ln;
      s.name = toks[1];
      for (size_t i = 2; i < toks.size(); ++i) {
        auto eq = toks[i].find('=');
        if (eq == std::string::npos) {
          if (!s.params.empty()) throw Error(1406, fmt::format("{}:{}: port '{}' after parameters", path, ln, toks[i]));
          s.ports.push_back(toks[i]);
        } else {
          auto v = parse_number(toks[i].substr(eq + 1));
          if (!v) throw Error(1407, fmt::format("{}:{}: parameter '{}' has no numeric default", path, ln, toks[i]));
          s.params[to_lower(toks[i].substr(0, eq))] = *v;
        }
      }
    } else if (kw == ".ends") {
      if (!subckt_line) throw Error(1408, fmt::format("{}:{}: .ends without .subckt", path, ln));
      if (toks.size() > 1 && to_lower(toks[1]) != to_lower(s.name))
        throw Error(1409, fmt::format("{}:{}: .ends {} closes .subckt {}", path, ln, toks[1], s.name));
      ended = true;
    } else if (kw[0] == '.') {
      throw Error(1410, fmt::format("{}:{}: '{}' outside a cell netlist's .subckt", path, ln, toks[0]));
    } else {
      if (!subckt_line || ended) throw Error(1411, fmt::format("{}:{}: element outside .subckt", path, ln));
      if (toks.size() < 3) throw Error(1412, fmt::format("{}:{}: element '{}' with too few nodes", path, ln, toks[0]));
    }
  }
  if (!subckt_line) throw Error(1413, fmt::format("{}: no .subckt", path));
  if (!ended) throw Error(1414, fmt::format("{}:{}: .subckt {} has no .ends", path, subckt_line, s.name));
  return s;
}

void update_subckt_defaults(const std::string& path, const std::map<std::string, double>& values) {
  parse_subckt_file(path);  // refuse to edit a malformed file
  auto lines = split_lines(read_file(path));
  bool in_header = false;
  for (auto& line : lines) {
    std::string t = to_lower(trim(line));
    if (t.rfind(".subckt", 0) == 0) {
      in_header = true;
    } else if (!(in_header && t.rfind("+", 0) == 0)) {
      in_header = false;
    }
    if (!in_header) continue;
    auto toks = split_ws(line);
    std::string out;
    for (auto& tok : toks) {
      auto eq = tok.find('=');
      if (eq != std::string::npos) {
        auto it = values.find(to_lower(tok.substr(0, eq)));
        if (it != values.end()) tok = tok.substr(0, eq + 1) + fmt::format("{:.4g}", it->second);
      }
      out += (out.empty() ? "" : " ") + tok;
    }
    line = out;
  }
  std::string text;
  for (auto& l : lines) text += l + "\n";
  write_file_atomic(path, text);
}

namespace {


std::vector<std::string> str_list(const YAML::Node& n, const char* key, const std::string& where, bool required) {
  std::vector<std::string> out;
  if (!n[key]) {
    if (required) throw Error(1415, fmt::format("{}: missing '{}'", where, key));
    return out;
  }
  for (auto x : n[key]) out.push_back(x.as<std::string>());
  return out;
}

}  // namespace

Catalog load_catalog(const std::string& yaml_path, bool keep_going) {
  YAML::Node root = load_yaml(yaml_path, "cell catalog");
  Catalog cat;
  cat.path = yaml_path;
  const std::string dir = fs::absolute(yaml_path).parent_path().string();  // netlist paths are absolute
  if (!root["families"] || !root["cells"]) throw Error(1416, fmt::format("{}: needs 'families' and 'cells'", yaml_path));
  for (auto kv : root["families"]) {
    Family f;
    f.name = kv.first.as<std::string>();
    std::string where = fmt::format("{}: family {}", yaml_path, f.name);
    f.supply = yaml_string(kv.second, "supply", where);
    f.vswing_v = yaml_number(kv.second, "vswing_v", where, defaults::kVoltage_V);
    f.av = yaml_number(kv.second, "av", where, defaults::kRatio);
    f.nm_v = yaml_number(kv.second, "nm_v", where, defaults::kVoltage_V);
    f.level_shift_v = yaml_number(kv.second, "level_shift_v", where, defaults::kVoltage_V);
    f.iss_a = yaml_number(kv.second, "iss_a", where, defaults::kCurrent_A);
    f.reason = yaml_string(kv.second, "reason", where);
    cat.families[f.name] = f;
  }
  std::map<std::string, std::string> netlist_of;  // cell -> netlist file (for same_as)
  for (auto kv : root["cells"]) {
    Cell c;
    c.name = kv.first.as<std::string>();
    try {
      const auto& n = kv.second;
      std::string where = fmt::format("{}: cell {}", yaml_path, c.name);
      c.kind = yaml_string(n, "kind", where);
      c.load = yaml_string(n, "load", where);
      if (c.load != "pmos" && c.load != "rppd") throw Error(1417, fmt::format("{}: load '{}' is neither pmos nor rppd", where, c.load));
      std::string fam = yaml_string(n, "family", where);
      if (!cat.families.count(fam)) throw Error(1418, fmt::format("{}: unknown family '{}'", where, fam));
      std::string file;
      if (n["same_as"]) {
        std::string other = n["same_as"].as<std::string>();
        if (!netlist_of.count(other)) throw Error(1419, fmt::format("{}: same_as '{}' is not an earlier cell", where, other));
        file = netlist_of[other];
        c.swap_outputs = n["swap_outputs"] && n["swap_outputs"].as<bool>();
      } else {
        if (!n["netlist"]) throw Error(1420, fmt::format("{}: no netlist", where));
        file = (fs::path(dir) / n["netlist"].as<std::string>()).lexically_normal().string();
      }
      if (!fs::exists(file)) throw Error(1421, fmt::format("{}: netlist {} does not exist", where, file));
      netlist_of[c.name] = file;
      c.netlist = file;
      Subckt sub = parse_subckt_file(file);
      c.subckt = sub.name;
      c.default_params = sub.params;
      c.ports = str_list(n, "ports", where, true);
      if (c.ports != sub.ports) {
        std::string got, want;
        for (auto& p : sub.ports) got += " " + p;
        for (auto& p : c.ports) want += " " + p;
        throw Error(1422, fmt::format("{}: .subckt {} ports [{} ] differ from cells.yaml [{} ]", file, sub.name, got, want));
      }
      std::set<std::string> ports(c.ports.begin(), c.ports.end());
      auto need_pair = [&](const std::string& pin) {
        for (auto sfx : {"_P", "_N"})
          if (!ports.count(pin + sfx))
            throw Error(1423, fmt::format("{}: pin {} has no port {}{} in .subckt {}", file, pin, pin, sfx, sub.name));
      };
      if (!n["pins"] || !n["outputs"]) throw Error(1424, fmt::format("{}: needs 'pins' and 'outputs'", where));
      for (auto p : n["pins"]) {
        std::string pin = p.first.as<std::string>(), level = p.second.as<std::string>();
        if (level != "upper" && level != "lower")
          throw Error(1425, fmt::format("{}: pin {} level '{}' is neither upper nor lower", where, pin, level));
        need_pair(pin);
        c.input_levels[pin] = level;
      }
      for (auto& port : c.ports) {  // inputs in port order
        if (port.size() > 2 && port.substr(port.size() - 2) == "_P") {
          std::string pin = port.substr(0, port.size() - 2);
          if (c.input_levels.count(pin)) c.inputs.push_back(pin);
        }
      }
      for (auto p : n["outputs"]) {
        std::string pin = p.first.as<std::string>();
        need_pair(pin);
        c.outputs[pin] = p.second.as<std::string>();
      }
      if (n["output_level"]) {
        c.output_level = n["output_level"].as<std::string>();
        if (c.output_level != "upper" && c.output_level != "lower")
          throw Error(1426, fmt::format("{}: output_level '{}' is neither upper nor lower", where, c.output_level));
      }
      c.family = cat.families.at(fam);
      // A cell whose kind cannot give the family's gain at every corner has its own target, with the
      // measured reason beside it (cells.yaml av_reason).
      if (n["av"]) {
        c.family.av = yaml_number(n, "av", where, defaults::kRatio);
        c.av_reason = yaml_string(n, "av_reason", where);
      }
      if (!ports.count(c.family.supply))
        throw Error(1427, fmt::format("{}: no supply port {} in .subckt {}", file, c.family.supply, sub.name));
      c.tails = str_list(n, "tail", where, true);
      c.follower_tails = str_list(n, "follower_tails", where, false);
      c.sequential = n["sequential"] ? n["sequential"].as<std::string>() : "";
      if (!c.sequential.empty()) {
        c.clock = yaml_string(n, "clock", where);
        c.data = yaml_string(n, "data", where);
        if (!c.input_levels.count(c.clock) || !c.input_levels.count(c.data))
          throw Error(1428, fmt::format("{}: clock/data pin not among the pins", where));
      }
    } catch (const Error& e) {
      if (!keep_going) throw;
      c.error = e.what();  // left out by the caller, named with this cause
    }
    cat.cells.push_back(std::move(c));
  }
  return cat;
}

}  // namespace ebcml::cells
