#pragma once
// Run one child process (ngspice, sta, yosys) with stdout and stderr merged into one pipe, so that
// error lines stay in order with the result lines around them. No limit in seconds: what a child may
// do is bounded by its input (ngspice: by counts, spice/tran_bound.h). Children are started through
// fork_child_group (util/interrupt.h), so SIGINT / SIGTERM of ebcml kills them too.
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace ebcml::spice {

struct ProcessResult {
  int exit_code = -1;     // valid when !signaled
  int signal = 0;         // signal that ended the child, 0 if none
  double wall_s = 0.0;
  std::string output;     // stdout + stderr, interleaved as written
};

struct ProcessSpec {
  std::vector<std::string> argv;
  std::string cwd;
  std::map<std::string, std::string> env;  // added to / overriding the parent's environment
  std::function<void(const std::string&)> on_line;  // called per complete output line, as it arrives
  // Called every progress_every_s seconds of wall time while the child runs (0: never).
  double progress_every_s = 0.0;
  std::function<void(double elapsed_s)> on_progress;
};

ProcessResult run_process(const ProcessSpec& spec);

}  // namespace ebcml::spice
