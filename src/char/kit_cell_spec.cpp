#include "char/kit_cell_spec.h"

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

std::vector<std::string> subckt_ports(const std::string& spice_path, const std::string& subckt) {
  std::string text = read_file(spice_path);
  const std::string want = to_lower(subckt);
  for (auto& line : split_lines(text)) {
    auto t = split_ws(line);
    if (t.size() >= 2 && to_lower(t[0]) == ".subckt" && to_lower(t[1]) == want) {
      std::vector<std::string> ports;
      for (size_t i = 2; i < t.size(); ++i) {
        if (t[i].find('=') != std::string::npos) break;  // parameters
        ports.push_back(t[i]);
      }
      return ports;
    }
  }
  throw Error(fmt::format("{}: no .subckt {}", spice_path, subckt));
}

cells::CellSpec kit_cell_spec(const std::string& spice_path, const liberty::LibertyFile& lib, const std::string& cell,
                       double vdd_v) {
  const liberty::Group& g = lib.cell(cell);
  cells::CellSpec c;
  c.name = cell;
  c.subckt = cell;
  c.netlist = spice_path;
  c.ports = subckt_ports(spice_path, cell);
  c.supplies_v = {{"VDD", vdd_v}, {"VSS", 0.0}};
  c.in_levels = {0.0, vdd_v};
  c.out_levels = {0.0, vdd_v};
  for (auto* p : g.children("pin")) {
    if (p->args.empty()) continue;
    cells::PinSpec ps;
    ps.name = p->args[0];
    ps.node_p = ps.name;
    std::string dir = p->attr("direction").value_or("");
    if (dir != "input" && dir != "output")
      throw Error(fmt::format("{}:{}: pin {} of {}: direction '{}' not handled", lib.path(), p->line, ps.name, cell, dir));
    ps.input = dir == "input";
    ps.clock = p->attr("clock").value_or("") == "true";
    if (!ps.input) {
      auto f = p->attr("function");
      if (!f) throw Error(fmt::format("{}:{}: output {} of {} has no function", lib.path(), p->line, ps.name, cell));
      c.functions[ps.name] = *f;
    }
    c.pins.push_back(ps);
  }
  auto strip_not = [&](std::string s, int line) {
    s = trim(s);
    if (s.size() > 1 && s[0] == '!') return trim(s.substr(1));
    throw Error(fmt::format("{}:{}: cell {}: only active-low clear (\"!PIN\") is handled, not \"{}\"", lib.path(), line,
                            cell, s));
  };
  if (auto ffs = g.children("ff"); !ffs.empty()) {
    c.sequential = "ff";
    c.clock_pin = trim(ffs[0]->attr("clocked_on").value_or(""));
    c.data_pin = trim(ffs[0]->attr("next_state").value_or(""));
    if (auto cl = ffs[0]->attr("clear")) c.reset_pin = strip_not(*cl, ffs[0]->line);
  } else if (auto ls = g.children("latch"); !ls.empty()) {
    c.sequential = "latch";
    c.clock_pin = trim(ls[0]->attr("enable").value_or(""));
    c.data_pin = trim(ls[0]->attr("data_in").value_or(""));
    if (auto cl = ls[0]->attr("clear")) c.reset_pin = strip_not(*cl, ls[0]->line);
  }
  if (!c.sequential.empty()) {
    if (c.clock_pin.empty() || c.data_pin.empty() || c.clock_pin.find_first_of("!*&|+^ ") != std::string::npos ||
        c.data_pin.find_first_of("!*&|+^ ") != std::string::npos)
      throw Error(fmt::format("{}: cell {}: clock '{}' / data '{}' must be plain pins", lib.path(), cell, c.clock_pin,
                              c.data_pin));
  }
  return c;
}

}  // namespace ebcml::chr
