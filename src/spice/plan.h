#pragma once
// Scale-out on an existing engine (DESIGN.md): with a planner on the engine, every deck or sweep
// session that is not in the cache is written out as a job instead of being run:
//   DIR/jobs/<id>/deck.sp      the rendered deck (the same text the built-in pool would run)
//   DIR/jobs/<id>/.spiceinit   kit::stage_spiceinit: the kit's, plus one thread
//   DIR/jobs/<id>/keys.txt     what its output means: the cache key (and label) of each point
//   DIR/jobs.txt               one line per job: one `ngspice -b` session, run from DIR
//   DIR/slurm.sh               a Slurm array script that runs line $SLURM_ARRAY_TASK_ID
// GNU parallel runs jobs.txt here or across hosts (--sshlogin, with DIR on a shared path); then
// `ebcml collect DIR` reads each finished job's ngspice.out into the cache by the same keys, and the
// command run again reads everything from the cache. Steps that depend on a result (a re-run with a
// smaller time step, a longer settle window) show up in a second plan; plan until it writes none.
#include <mutex>
#include <string>
#include <vector>

#include "cache/cache.h"
#include "kit/kit.h"

namespace ebcml::spice {

class Planner {
 public:
  Planner(std::string dir, kit::Kit kit);  // creates DIR, an empty jobs.txt and slurm.sh
  // A sweep session and, in its point order, each point's cache key and label. Returns the job's
  // folder. The same deck twice is one job.
  std::string add_sweep(const std::string& name, const std::string& deck, const std::vector<std::string>& keys,
                        const std::vector<std::string>& labels);
  std::string add_deck(const std::string& name, const std::string& deck, const std::string& key);
  int jobs() const;
  const std::string& dir() const { return dir_; }

 private:
  std::string add(const std::string& name, const std::string& deck, const std::string& meta);
  std::string dir_;
  kit::Kit kit_;
  mutable std::mutex mu_;
  std::vector<std::string> hashes_, folders_;
};

struct CollectReport {
  int jobs = 0, finished = 0, not_run = 0;
  int points = 0, failed_points = 0, decks = 0;
};

// Reads every job of DIR that has an ngspice.out into the cache (failures that do not depend on
// the machine are stored as errors, as the engine does); a job without output is counted as not run.
CollectReport collect_plan(const std::string& dir, const cache::Cache& cache);

// Jobs written by every planner of this process (for the command's closing line).
int planned_jobs_written();

// Text every planned point's error carries, so that callers can tell "planned" from "failed".
inline constexpr const char* kPlannedMark = "planned as job ";

}  // namespace ebcml::spice
