#include "faults/plant.h"

#include <filesystem>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace ebcml::faults {

namespace {

std::string lower(std::string s) {
  for (auto& ch : s) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
  return s;
}

}  // namespace

std::string plant_netlist(const std::string& netlist, const std::string& instance, const std::string& param,
                          double factor, const std::string& out_dir) {
  std::istringstream in(read_file(netlist));
  std::string out, line;
  int hits = 0;
  const std::regex value("(\\s" + param + "=)\\{([^}]*)\\}", std::regex::icase);
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string first;
    words >> first;
    if (lower(first) == lower(instance)) {
      std::smatch m;
      if (!std::regex_search(line, m, value))
        throw Error(3411, fmt::format("{}: instance {} has no parameter {}={{...}}", netlist, instance, param));
      line = m.prefix().str() + m[1].str() + fmt::format("{{({})*{}}}", m[2].str(), factor) + m.suffix().str();
      ++hits;
    }
    out += line + "\n";
  }
  if (hits != 1) throw Error(3412, fmt::format("{}: {} lines start with instance {}", netlist, hits, instance));
  fs::create_directories(out_dir);
  const std::string path = (fs::path(out_dir) / fs::path(netlist).filename()).string();
  write_file_atomic(path, out);
  return path;
}

liberty::TimingArc& arc_in(liberty::Library& lib, const std::string& cell, const std::string& pin,
                           const std::string& related_pin, const std::string& timing_type, const std::string& when) {
  for (auto& c : lib.cells)
    if (c.name == cell)
      for (auto& p : c.pins)
        if (p.name == pin)
          for (auto& a : p.timing)
            if (a.related_pin == related_pin && a.timing_type == timing_type && a.when == when) return a;
  throw Error(3413, fmt::format("library {}: no arc {} {} {}/{}", lib.name, cell, pin, timing_type, related_pin));
}

void negate_constraints(liberty::TimingArc& arc) {
  for (auto* t : {&arc.rise_constraint, &arc.fall_constraint})
    if (*t)
      for (auto& row : (*t)->values)
        for (auto& x : row) x = -x;
}

void swap_rise_fall(liberty::TimingArc& arc) {
  std::swap(arc.cell_rise, arc.cell_fall);
  std::swap(arc.rise_transition, arc.fall_transition);
}

std::string with_time_unit(const std::string& lib_text, const std::string& unit) {
  const std::regex re("time_unit\\s*:\\s*\"[^\"]*\"");
  if (!std::regex_search(lib_text, re)) throw Error(3414, "library text without time_unit");
  return std::regex_replace(lib_text, re, fmt::format("time_unit : \"{}\"", unit), std::regex_constants::format_first_only);
}

}  // namespace ebcml::faults
