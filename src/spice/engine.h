#pragma once
// Runs decks and sweeps through the cache: a deck whose hash is cached is not run again; a sweep runs
// only its points that are not cached yet (so a sweep killed halfway resumes), in one session.
#include <atomic>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "cache/cache.h"
#include "kit/kit.h"
#include "spice/runner.h"
#include "spice/sweep.h"

namespace ebcml::spice {

class Planner;

struct SweepPoint {
  bool ok = false;
  std::string error;  // names the deck and the point's parameters
  std::map<std::string, double> values;
};

// The value `key` of a point; Error naming `where` (deck and point) when the session gave none.
double point_value(const SweepPoint& p, const std::string& key, const std::string& where);

struct SweepResult {
  std::vector<SweepPoint> points;  // one per row of the spec
  int cached = 0;                  // points served from the cache
  double analysis_s = 0.0;         // ngspice's own analysis time of this call's session
  double wall_s = 0.0;
};

class Engine {
 public:
  Engine(kit::Kit kit, cache::Cache cache, RunOptions opt = {});

  // Measurements of one deck (from the cache or a run). Throws Error (deck named) on failure.
  std::map<std::string, double> measure(const std::string& deck_text, const std::string& deck_name,
                                        const std::string& deck_dir = "");
  // Like measure, without the cache (benchmarks, repeatability).
  RunOutcome run_uncached(const std::string& deck_text, const std::string& deck_name);

  SweepResult sweep(const SweepSpec& spec);

  // Scale-out (spice/plan.h): with a planner, what is not cached is written out as a job instead of
  // run, and its points come back failed with an error holding kPlannedMark.
  void set_planner(std::shared_ptr<Planner> p) { planner_ = std::move(p); }
  const std::shared_ptr<Planner>& planner() const { return planner_; }

  const kit::Kit& kit() const { return kit_; }
  const cache::Cache& cache() const { return cache_; }
  int runs() const { return runs_; }

 private:
  kit::Kit kit_;
  cache::Cache cache_;
  RunOptions opt_;
  std::atomic<int> runs_{0};
  std::shared_ptr<Planner> planner_;
};

// A failure that depends on the machine (a kill, ngspice missing) is not stored; a deck's own failure
// is, the timepoint bound reached included (a count: the same on every machine).
bool failure_is_deterministic(const std::string& error);

}  // namespace ebcml::spice
