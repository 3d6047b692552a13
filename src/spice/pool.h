#pragma once
// A local process pool: N worker threads, each running one job (typically one ngspice process) at a
// time, with a one-line progress display on stderr (done/total, failures, ETA). A failing job is
// counted and its error kept; the others go on.
#include <functional>
#include <string>
#include <vector>

namespace ebcml::spice {

struct PoolReport {
  int done = 0;
  std::vector<std::string> errors;  // one line each
};

int default_workers();  // $EBCML_JOBS or the number of cores

PoolReport run_pool(const std::vector<std::function<void()>>& jobs, int workers, const std::string& label);

}  // namespace ebcml::spice
