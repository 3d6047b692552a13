#pragma once
// Run OpenSTA or Yosys on a Tcl script as a child process and collect what they complain about:
// any output line starting with Warning or Error (OpenSTA "Warning: ...", Yosys "Warning:" /
// "ERROR:"). ABC's own chatter inside Yosys is prefixed "ABC:" and does not count. No limit in
// seconds: both run a finite Tcl script that ends in `exit` (sta -exit; yosys -c runs it and quits).
#include <map>
#include <string>
#include <vector>

namespace ebcml::sta {

struct ToolRun {
  std::string tool;     // "sta" or "yosys"
  std::string script;   // the Tcl file run
  int exit_code = -1;
  int signal = 0;
  std::vector<std::string> problems;  // lines matching ^(Warning|Error) (case-insensitive)
  std::string output;

  bool ok() const { return exit_code == 0 && signal == 0 && problems.empty(); }
  // One line: the first problem line, or how the process ended.
  std::string first_problem() const;
};

// Lines of `output` that start with Warning or Error, in order.
std::vector<std::string> problem_lines(const std::string& output);

// `sta -no_init -no_splash -exit SCRIPT`; env passes the script's inputs (EBCML_LIB, ...).
ToolRun run_sta(const std::string& script, const std::map<std::string, std::string>& env);
// `yosys -e '.*' -c SCRIPT`: -e '.*' turns every Yosys warning into an error.
ToolRun run_yosys(const std::string& script, const std::map<std::string, std::string>& env);

}  // namespace ebcml::sta
