#include "sta/tool_run.h"

#include <regex>

#include <fmt/format.h>

#include "spice/process.h"
#include "util/text.h"

namespace ebcml::sta {

std::vector<std::string> problem_lines(const std::string& output) {
  static const std::regex re(R"(^(warning|error)\b)", std::regex::icase);
  std::vector<std::string> out;
  for (auto& l : split_lines(output))
    if (std::regex_search(l, re)) out.push_back(trim(l));
  return out;
}

std::string ToolRun::first_problem() const {
  if (!problems.empty()) return problems.front();
  if (signal) return fmt::format("{} killed by signal {}", tool, signal);
  if (exit_code != 0) return fmt::format("{} exited with code {}", tool, exit_code);
  return "";
}

namespace {

ToolRun run(const std::string& tool, const std::string& script, std::vector<std::string> argv,
            const std::map<std::string, std::string>& env) {
  spice::ProcessSpec spec;
  spec.argv = std::move(argv);
  spec.env = env;
  auto r = spice::run_process(spec);
  ToolRun t;
  t.tool = tool;
  t.script = script;
  t.exit_code = r.exit_code;
  t.signal = r.signal;
  t.output = std::move(r.output);
  t.problems = problem_lines(t.output);
  if (r.exit_code == 127 && t.output.empty()) t.problems.push_back(fmt::format("Error: {} not found on PATH", tool));
  return t;
}

}  // namespace

ToolRun run_sta(const std::string& script, const std::map<std::string, std::string>& env) {
  return run("sta", script, {"sta", "-no_init", "-no_splash", "-exit", script}, env);
}

ToolRun run_yosys(const std::string& script, const std::map<std::string, std::string>& env) {
  return run("yosys", script, {"yosys", "-e", ".*", "-c", script}, env);
}

}  // namespace ebcml::sta
