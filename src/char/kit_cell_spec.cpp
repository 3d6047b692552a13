#include "char/kit_cell_spec.h"

#include <optional>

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
  throw Error(2225, fmt::format("{}: no .subckt {}", spice_path, subckt));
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
    if (dir == "internal") continue;  // a statetable's node (the clock gates' int_GATE), no port
    if (dir != "input" && dir != "output")
      throw Error(2226, fmt::format("{}:{}: pin {} of {}: direction '{}' not handled", lib.path(), p->line, ps.name, cell, dir));
    ps.input = dir == "input";
    ps.clock = p->attr("clock").value_or("") == "true";
    if (!ps.input) {
      auto f = p->attr("function");
      if (!f) f = p->attr("state_function");  // the clock gates: "CLK * int_GATE"
      if (!f) throw Error(2227, fmt::format("{}:{}: output {} of {} has no function", lib.path(), p->line, ps.name, cell));
      c.functions[ps.name] = *f;
    }
    c.pins.push_back(ps);
  }
  // The fields of the project's own sequential engine (characterize.h): a rising-edge ff or a
  // high-enable latch with plain clock and data pins and at most an active-low clear. Other kit cells
  // (negative latches, scan flops, set/reset, clock gates) leave them empty: the kit reference plans
  // those from their Liberty logic (kit_scenario.h).
  auto plain = [](const std::string& s) { return !s.empty() && s.find_first_of("!*&|+^ ()") == std::string::npos; };
  auto clear_pin = [&](const liberty::Group& s) -> std::optional<std::string> {
    auto cl = s.attr("clear");
    if (!cl) return std::string();
    std::string t = trim(*cl);
    if (t.size() > 1 && t[0] == '!' && plain(trim(t.substr(1)))) return trim(t.substr(1));
    return std::nullopt;
  };
  auto ffs = g.children("ff");
  auto ls = g.children("latch");
  const liberty::Group* sg = !ffs.empty() ? ffs[0] : !ls.empty() ? ls[0] : nullptr;
  if (sg) {
    const bool ff = !ffs.empty();
    std::string ck = trim(sg->attr(ff ? "clocked_on" : "enable").value_or(""));
    std::string d = trim(sg->attr(ff ? "next_state" : "data_in").value_or(""));
    auto rst = clear_pin(*sg);
    if (plain(ck) && plain(d) && rst && !sg->attr("preset")) {
      c.sequential = ff ? "ff" : "latch";
      c.clock_pin = ck;
      c.data_pin = d;
      c.reset_pin = *rst;
    }
  }
  return c;
}

}  // namespace ebcml::chr
