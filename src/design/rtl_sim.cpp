#include "design/rtl_sim.h"

#include <filesystem>
#include <regex>

#include <fmt/format.h>

#include "deck/render.h"
#include "spice/process.h"
#include "sta/tool_run.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::design {

namespace {

std::string run_tool(std::vector<std::string> argv, const std::string& log, const std::string& what) {
  spice::ProcessSpec spec;
  spec.argv = std::move(argv);
  auto r = spice::run_process(spec);
  write_file_atomic(log, r.output);
  if (r.exit_code != 0 || r.signal)
    throw Error(3015, fmt::format("{}: {} exited with code {} (log {})", what, spec.argv.front(), r.exit_code, log));
  return r.output;
}

// No limit in seconds on Icarus: the testbench ends with $finish after s.cycles cycles (a count
// bounded by --cycles), and this check refuses the one RTL that would keep vvp from reaching it.
void check_rtl_loops(const std::string& rtl, const std::string& top, const std::string& work_dir) {
  const std::string script = deck::project_dir() + "/tcl/design_rtl_check.tcl";
  auto t = sta::run_yosys(script, {{"EBCML_RTL", rtl}, {"EBCML_TOP", top}});
  const std::string log = work_dir + "/rtl_check.log";
  write_file_atomic(log, t.output);
  if (!t.ok()) throw Error(3045, fmt::format("{}: not simulated: yosys on {}: {} (log {})", rtl, script, t.first_problem(), log));
}

}  // namespace

std::vector<std::vector<bool>> parse_cycles(const std::string& out, int cycles, size_t bits, const std::string& where) {
  static const std::regex re(R"(^EBC_CYCLE (\d+) ([01xz]+)\s*$)");
  std::vector<std::vector<bool>> v(cycles);
  int seen = 0;
  for (auto& l : split_lines(out)) {
    std::smatch m;
    if (!std::regex_match(l, m, re)) continue;
    const int k = std::stoi(m[1]);
    const std::string b = m[2];
    if (k < 0 || k >= cycles || b.size() != bits)
      throw Error(3016, fmt::format("{}: bad line '{}' ({} output bits expected)", where, l, bits));
    if (b.find_first_of("xz") != std::string::npos)
      throw Error(3017, fmt::format("{}: cycle {}: an output is x or z in the RTL simulation ('{}')", where, k, b));
    for (char c : b) v[k].push_back(c == '1');
    ++seen;
  }
  if (seen != cycles) throw Error(3018, fmt::format("{}: {} EBC_CYCLE lines for {} cycles", where, seen, cycles));
  return v;
}

Expected simulate_rtl(const std::string& rtl, const Netlist& n, const std::string& clock_port, const Stimulus& s,
                      const std::string& work_dir) {
  std::filesystem::create_directories(work_dir);
  check_rtl_loops(rtl, n.top, work_dir);
  Expected e;
  const size_t nin = std::max<size_t>(1, s.inputs.size());  // a dummy bit when the design has no input
  std::string vec;
  for (auto& v : s.values) {
    std::string line(nin, '0');
    for (size_t i = 0; i < v.size(); ++i) line[nin - 1 - i] = v[i] ? '1' : '0';  // bit i of ebc_v
    vec += line + "\n";
  }
  const std::string vec_file = work_dir + "/vectors.txt";
  write_file_atomic(vec_file, vec);
  std::string decls, conns, drive, outputs;
  size_t bit = 0;
  for (auto& p : n.ports) {
    conns += fmt::format("{}.{}({})", conns.empty() ? "" : ", ", p.name, p.name);
    if (p.name == clock_port) continue;
    const std::string range = p.bus() ? fmt::format("[{}:0] ", p.nets.size() - 1) : "";
    decls += fmt::format("  {} {}{};\n", p.input ? "reg" : "wire", range, p.name);
    for (size_t i = 0; i < p.nets.size(); ++i) {
      if (p.input) {
        drive += fmt::format("    {} = ebc_v[{}];\n", p.nets[i], bit++);
      } else {
        outputs += (outputs.empty() ? "" : ", ") + p.nets[i];
        e.outputs.push_back(p.nets[i]);
      }
    }
  }
  if (e.outputs.empty()) throw Error(3019, fmt::format("{}: module {} has no output", rtl, n.top));
  const std::string tb = work_dir + "/ebc_tb.v";
  write_file_atomic(tb, deck::render_file(deck::project_dir() + "/tcl/design_tb.v",
                                          {{"top", n.top},
                                           {"clock", clock_port},
                                           {"nin_m1", std::to_string(nin - 1)},
                                           {"ncyc", std::to_string(s.cycles)},
                                           {"ncyc_m1", std::to_string(s.cycles - 1)},
                                           {"decls", decls},
                                           {"conns", conns},
                                           {"drive", drive.empty() ? "    ;" : drive},
                                           {"vectors", vec_file},
                                           {"outputs", "{" + outputs + "}"}}));
  const std::string vvp = work_dir + "/ebc_tb.vvp";
  run_tool({"iverilog", "-g2012", "-s", "ebc_tb", "-o", vvp, tb, rtl}, work_dir + "/iverilog.log", rtl);
  e.log = work_dir + "/vvp.log";
  const std::string out = run_tool({"vvp", "-n", vvp}, e.log, rtl);
  e.values = parse_cycles(out, s.cycles, e.outputs.size(), e.log);
  return e;
}

}  // namespace ebcml::design
