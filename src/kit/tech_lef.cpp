#include "kit/tech_lef.h"

#include <regex>

#include <fmt/format.h>

#include "util/error.h"
#include "util/number_check.h"
#include "util/text.h"

namespace ebcml::kit {

namespace {

double lef_number(const std::string& text, const std::string& path, size_t line) {
  auto v = read_number(text);
  if (!v) throw Error(622, fmt::format("{}:{}: '{}' is not a number", path, line, text));
  return *v;
}

}  // namespace

std::map<std::string, LefLayer> read_tech_lef(const std::string& path) {
  std::string text;
  try {
    text = read_file(path);
  } catch (const Error&) {
    throw Error(621, fmt::format("{}: cannot read the kit's tech LEF", path));
  }
  // Statements of a LAYER block; the SPACINGTABLE's "WIDTH w s1 s2 ..." rows carry more than one number
  // and are not the layer's WIDTH.
  static const std::regex layer_re(R"(^\s*LAYER\s+(\S+)\s*$)"), end_re(R"(^\s*END\s+(\S+)\s*$)"),
      type_re(R"(^\s*TYPE\s+(\S+)\s*;)"), width_re(R"(^\s*WIDTH\s+(\S+)\s*;)"),
      rpersq_re(R"(^\s*RESISTANCE\s+RPERSQ\s+(\S+)\s*;)"), cut_re(R"(^\s*RESISTANCE\s+([0-9.eE+-]+)\s*;)"),
      cap_re(R"(^\s*CAPACITANCE\s+CPERSQDIST\s+(\S+)\s*;)"), edge_re(R"(^\s*EDGECAPACITANCE\s+(\S+)\s*;)");
  std::map<std::string, LefLayer> out;
  LefLayer* cur = nullptr;
  auto lines = split_lines(text);
  for (size_t i = 0; i < lines.size(); ++i) {
    std::string l = lines[i].substr(0, lines[i].find('#'));  // LEF comments run to the end of the line
    std::smatch m;
    if (!cur) {
      if (std::regex_match(l, m, layer_re)) {
        cur = &out[m[1]];
        cur->name = m[1];
      }
      continue;
    }
    if (std::regex_match(l, m, end_re) && m[1] == cur->name) {
      cur = nullptr;
    } else if (std::regex_search(l, m, type_re)) {
      cur->routing = m[1] == "ROUTING";
    } else if (std::regex_search(l, m, width_re)) {
      cur->width_um = lef_number(m[1], path, i + 1);
    } else if (std::regex_search(l, m, rpersq_re)) {
      cur->rpersq_ohm = lef_number(m[1], path, i + 1);
    } else if (std::regex_search(l, m, cut_re)) {
      cur->cut_ohm = lef_number(m[1], path, i + 1);
    } else if (std::regex_search(l, m, cap_re)) {
      cur->cpersqdist_pf = lef_number(m[1], path, i + 1);
    } else if (std::regex_search(l, m, edge_re)) {
      cur->edgecap_pf = lef_number(m[1], path, i + 1);
    }
  }
  return out;
}

LefLayer lef_layer(const std::map<std::string, LefLayer>& layers, const std::string& name, bool routing,
                   const std::string& path) {
  auto it = layers.find(name);
  if (it == layers.end()) throw Error(623, fmt::format("{}: no LAYER {}", path, name));
  const LefLayer& l = it->second;
  if (l.routing != routing)
    throw Error(624, fmt::format("{}: LAYER {} is not a {} layer", path, name, routing ? "routing" : "cut"));
  auto need = [&](double v, const char* what) {
    if (!(v > 0)) throw Error(625, fmt::format("{}: LAYER {} has no positive {}", path, name, what));
  };
  if (routing) {
    need(l.width_um, "WIDTH");
    need(l.rpersq_ohm, "RESISTANCE RPERSQ");
    need(l.cpersqdist_pf, "CAPACITANCE CPERSQDIST");
    need(l.edgecap_pf, "EDGECAPACITANCE");
  } else {
    need(l.cut_ohm, "RESISTANCE");
  }
  return l;
}

}  // namespace ebcml::kit
