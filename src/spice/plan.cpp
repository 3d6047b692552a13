#include "spice/plan.h"

#include <algorithm>
#include <atomic>
#include <filesystem>
#include <fstream>

#include <fmt/format.h>

#include "deck/deck_hash.h"
#include "spice/output.h"
#include "spice/runner.h"
#include "spice/tran_bound.h"
#include "util/error.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace ebcml::spice {

namespace {

std::atomic<int> g_written{0};

std::string safe(const std::string& s) {
  std::string out;
  for (char c : s) out += (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '-') ? c : '_';
  return out.substr(0, 60);
}

// One job line: run from DIR, line-buffered like the built-in pool (a note on stderr never lands
// inside a POINT line), with the kit found through PDK_ROOT as on this machine unless set there, and
// the environment of kit::child_env (one thread: the staged .spiceinit says so too).
std::string job_line(const std::string& folder, const std::string& pdk_root) {
  return fmt::format("cd jobs/{} && PDK=ihp-sg13g2 PDK_ROOT=${{PDK_ROOT:-{}}} OMP_NUM_THREADS=1 "
                     "stdbuf -oL -eL ngspice -b deck.sp > ngspice.out.tmp 2>&1; mv ngspice.out.tmp ngspice.out",
                     folder, pdk_root);
}

const char* kSlurm = R"(#!/bin/bash
# ErrorBoundCML scale-out on Slurm: one array task per line of jobs.txt (one ngspice session each).
#   sbatch --array=1-$(wc -l < jobs.txt) slurm.sh      (from this folder; it must be on a shared path)
# then, on the machine with the cache:  ebcml collect <this folder>
#SBATCH --job-name=ebcml
#SBATCH --cpus-per-task=1
#SBATCH --output=slurm-%A_%a.log
set -euo pipefail
cd "${SLURM_SUBMIT_DIR:-$(dirname "$0")}"
line=$(sed -n "${SLURM_ARRAY_TASK_ID}p" jobs.txt)
bash -c "$line"
)";

}  // namespace

Planner::Planner(std::string dir, kit::Kit kit) : dir_(std::move(dir)), kit_(std::move(kit)) {
  fs::create_directories(dir_ + "/jobs");
  if (!fs::exists(dir_ + "/jobs.txt")) write_file_atomic(dir_ + "/jobs.txt", "");
  write_file_atomic(dir_ + "/slurm.sh", kSlurm);
  fs::permissions(dir_ + "/slurm.sh", fs::perms::owner_exec | fs::perms::group_exec | fs::perms::others_exec,
                  fs::perm_options::add);
}

int Planner::jobs() const {
  std::lock_guard<std::mutex> l(mu_);
  return static_cast<int>(folders_.size());
}

std::string Planner::add(const std::string& name, const std::string& deck, const std::string& meta) {
  std::lock_guard<std::mutex> l(mu_);
  const std::string h = deck::text_hash(deck + meta);
  if (auto it = std::find(hashes_.begin(), hashes_.end(), h); it != hashes_.end())
    return dir_ + "/jobs/" + folders_[static_cast<size_t>(it - hashes_.begin())];
  const std::string folder = fmt::format("{}-{}", h.substr(0, 12), safe(name));
  const std::string jd = dir_ + "/jobs/" + folder;
  if (!fs::exists(jd + "/deck.sp")) {  // a folder from an earlier plan with the same deck is reused
    fs::create_directories(jd);
    kit::stage_spiceinit(kit_, jd);
    write_file_atomic(jd + "/deck.sp", bound_transients(deck, jd + "/deck.sp"));
    write_file_atomic(jd + "/keys.txt", meta);
    std::ofstream(dir_ + "/jobs.txt", std::ios::app) << job_line(folder, kit_.pdk_root) << "\n";
    ++g_written;
  }
  hashes_.push_back(h);
  folders_.push_back(folder);
  return jd;
}

std::string Planner::add_sweep(const std::string& name, const std::string& deck, const std::vector<std::string>& keys,
                               const std::vector<std::string>& labels) {
  std::string meta = "sweep\n";
  for (size_t i = 0; i < keys.size(); ++i) meta += fmt::format("{} {} {}\n", i, keys[i], labels.at(i));
  return add(name, deck, meta);
}

std::string Planner::add_deck(const std::string& name, const std::string& deck, const std::string& key) {
  return add(name, deck, "deck\n0 " + key + "\n");
}

int planned_jobs_written() { return g_written.load(); }

CollectReport collect_plan(const std::string& dir, const cache::Cache& cache) {
  CollectReport rep;
  if (!fs::exists(dir + "/jobs")) throw Error(1003, fmt::format("{}/jobs: no planned jobs here", dir));
  std::vector<fs::path> jobs;
  for (auto& e : fs::directory_iterator(dir + "/jobs"))
    if (e.is_directory()) jobs.push_back(e.path());
  std::sort(jobs.begin(), jobs.end());
  for (auto& jd : jobs) {
    ++rep.jobs;
    const std::string deck_path = (jd / "deck.sp").string();
    const std::string meta_path = (jd / "keys.txt").string();
    const std::string out_path = (jd / "ngspice.out").string();
    if (!fs::exists(out_path)) {
      ++rep.not_run;
      continue;
    }
    ++rep.finished;
    auto meta = split_lines(read_file(meta_path));
    if (meta.empty()) throw Error(1004, fmt::format("{}: empty", meta_path));
    const std::string text = read_file(out_path);
    ParsedOutput parsed = parse_output(text);
    if (trim(meta[0]) == "deck") {
      auto f = split_ws(meta.at(1));
      if (f.size() != 2) throw Error(1005, fmt::format("{}:2: expected '0 <key>'", meta_path));
      ++rep.decks;
      if (auto* fail = parsed.main_failure()) {
        int line = locate_failure_line(read_file(deck_path), *fail);
        std::string msg = fail->message;
        if (fail->cls == "unknown model" && !fail->context.empty()) msg += " (" + fail->context + ")";
        std::string err = line > 0 ? fmt::format("{}:{}: {}: {}", deck_path, line, fail->cls, msg)
                                   : fmt::format("{}: {}: {}", deck_path, fail->cls, msg);
        cache.put(f[1], {false, err, {}});
      } else {
        cache.put(f[1], {true, "", parsed.meas});
      }
      continue;
    }
    if (trim(meta[0]) != "sweep") throw Error(1006, fmt::format("{}:1: expected 'sweep' or 'deck'", meta_path));
    for (size_t i = 1; i < meta.size(); ++i) {
      if (trim(meta[i]).empty()) continue;
      auto sp1 = meta[i].find(' '), sp2 = meta[i].find(' ', sp1 + 1);
      if (sp1 == std::string::npos || sp2 == std::string::npos)
        throw Error(1007, fmt::format("{}:{}: expected '<index> <key> <label>'", meta_path, i + 1));
      const int idx = std::stoi(meta[i].substr(0, sp1));
      const std::string key = meta[i].substr(sp1 + 1, sp2 - sp1 - 1), label = meta[i].substr(sp2 + 1);
      auto it = std::find_if(parsed.points.begin(), parsed.points.end(), [&](const Point& p) { return p.index == idx; });
      if (it == parsed.points.end()) continue;  // never reached: not stored (as the engine does)
      ++rep.points;
      if (it->ok()) {
        cache.put(key, {true, "", it->values});
      } else {
        ++rep.failed_points;
        cache.put(key, {false,
                        fmt::format("{}: point {} ({}): {}: {}", deck_path, idx, label, it->main_failure().cls,
                                    it->main_failure().message),
                        {}});
      }
    }
  }
  return rep;
}

}  // namespace ebcml::spice
