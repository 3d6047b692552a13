#include "design/synth.h"

#include <filesystem>
#include <regex>

#include <fmt/format.h>

#include "deck/render.h"
#include "design/yosys_json.h"
#include "sta/tool_run.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::design {

namespace {

SynthResult run(const std::string& script_name, std::map<std::string, std::string> env, const std::string& top,
                const std::string& work_dir, const std::string& input) {
  std::filesystem::create_directories(work_dir);
  SynthResult r;
  r.json = work_dir + "/" + top + ".json";
  r.log = work_dir + "/" + script_name + ".log";
  env["EBCML_TOP"] = top;
  env["EBCML_JSON"] = r.json;
  env["TMPDIR"] = work_dir;
  const std::string script = deck::project_dir() + "/tcl/" + script_name + ".tcl";
  auto t = sta::run_yosys(script, env);
  write_file_atomic(r.log, t.output);
  if (!t.ok()) throw Error(3034, fmt::format("{}: yosys on {}: {} (log {})", input, script, t.first_problem(), r.log));
  r.netlist = read_yosys_json(r.json, top);
  r.netlist.source = input;
  return r;
}

}  // namespace

SynthResult synthesize(const std::string& rtl, const std::string& top, const std::string& lib, const std::string& work_dir) {
  const std::string mapped = work_dir + "/" + top + "_mapped.v";
  auto r = run("design_synth", {{"EBCML_LIB", lib}, {"EBCML_RTL", rtl}, {"EBCML_MAPPED", mapped}}, top, work_dir, rtl);
  r.mapped_v = mapped;
  return r;
}

SynthResult read_netlist(const std::string& netlist_v, const std::string& top, const std::string& work_dir) {
  return run("design_read", {{"EBCML_NETLIST", netlist_v}}, top, work_dir, netlist_v);
}

std::string first_module(const std::string& verilog_path) {
  static const std::regex re(R"(^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*))");
  for (auto& l : split_lines(read_file(verilog_path))) {
    std::smatch m;
    if (std::regex_search(l, m, re)) return m[1];
  }
  throw Error(3035, fmt::format("{}: no module", verilog_path));
}

}  // namespace ebcml::design
