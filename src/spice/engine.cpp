#include "spice/engine.h"

#include <cstdio>
#include <cstdlib>

#include <fmt/format.h>

#include "deck/deck_hash.h"
#include "spice/plan.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::spice {

double point_value(const SweepPoint& p, const std::string& key, const std::string& where) {
  auto it = p.values.find(key);
  if (it == p.values.end()) throw Error(1001, fmt::format("{}: no value for {}", where, key));
  return it->second;
}

bool failure_is_deterministic(const std::string& error) {
  return error.find(": killed:") == std::string::npos && error.find(": not run:") == std::string::npos;
}

Engine::Engine(kit::Kit kit, cache::Cache cache, RunOptions opt)
    : kit_(std::move(kit)), cache_(std::move(cache)), opt_(std::move(opt)) {}

std::map<std::string, double> Engine::measure(const std::string& deck_text, const std::string& deck_name,
                                              const std::string& deck_dir) {
  std::string key = deck::deck_hash(kit_, deck_text, deck_dir);
  if (auto e = cache_.get(key)) {
    if (!e->ok) throw Error::passed(e->error);
    return e->values;
  }
  if (planner_) throw Error(1002, fmt::format("{}: {}{}", deck_name, kPlannedMark, planner_->add_deck(deck_name, deck_text, key)));
  RunOutcome r = run_uncached(deck_text, deck_name);
  if (!r.ok) {
    if (failure_is_deterministic(r.error)) cache_.put(key, {false, r.error, {}});
    throw Error::passed(r.error);
  }
  cache_.put(key, {true, "", r.parsed.meas});
  return r.parsed.meas;
}

RunOutcome Engine::run_uncached(const std::string& deck_text, const std::string& deck_name) {
  ++runs_;
  return run_deck(kit_, deck_text, deck_name, opt_);
}

SweepResult Engine::sweep(const SweepSpec& spec) {
  const size_t n = sweep_size(spec);
  SweepResult res;
  res.points.resize(n);
  // A point's key: everything its own single-point session would hold, so that the same point in
  // another sweep (or a resumed one) is the same entry.
  const std::string base_key = deck::deck_hash(kit_, spec.base_deck) + "\n" + spec.body + "\n";
  std::vector<std::string> keys(n);
  std::vector<size_t> todo;
  for (size_t i = 0; i < n; ++i) {
    std::string k = base_key;
    for (auto& o : spec.outputs) k += o + ",";
    k += "\n" + point_label(spec, i);
    keys[i] = deck::text_hash(k);
    if (auto e = cache_.get(keys[i])) {
      res.points[i] = {e->ok, e->error, e->values};
      ++res.cached;
    } else {
      todo.push_back(i);
    }
  }
  if (todo.empty()) return res;

  std::string deck_text = sweep_deck(spec, todo);
  if (planner_) {
    std::vector<std::string> ks, labels;
    for (size_t row : todo) ks.push_back(keys[row]), labels.push_back(point_label(spec, row));
    const std::string job = planner_->add_sweep(spec.name, deck_text, ks, labels);
    for (size_t row : todo) res.points[row] = {false, fmt::format("{}: {}{}", spec.name, kPlannedMark, job), {}};
    return res;
  }
  std::vector<bool> seen(todo.size(), false);
  auto store = [&](const Point& p, const std::string& deck_path) {
    if (p.index < 0 || static_cast<size_t>(p.index) >= todo.size()) return;
    size_t row = todo[static_cast<size_t>(p.index)];
    seen[static_cast<size_t>(p.index)] = true;
    SweepPoint sp;
    if (p.ok()) {
      sp = {true, "", p.values};
    } else {
      sp.error = numbered(1017, fmt::format("{}: point {} ({}): {}: {}", deck_path, row, point_label(spec, row),
                                                 p.main_failure().cls, p.main_failure().message));
    }
    res.points[row] = sp;
    cache_.put(keys[row], {sp.ok, sp.error, sp.values});
  };
  ++runs_;
  RunOutcome r = run_deck(kit_, deck_text, spec.name, opt_, store);
  res.analysis_s = r.parsed.analysis_s;
  res.wall_s = r.wall_s;
  if (const char* t = std::getenv("EBCML_TRACE"); t && *t == '1')
    std::fprintf(stderr, "ngspice %s: %zu points, %.2f s\n", spec.name.c_str(), todo.size(), r.wall_s);
  for (size_t k = 0; k < todo.size(); ++k) {
    if (seen[k]) continue;
    // Never reached (the session died or failed before this point): an error, not stored.
    size_t row = todo[k];
    res.points[row].ok = false;
    res.points[row].error = r.ok ? numbered(1019, fmt::format("{}: point {} ({}): no result line", r.deck_path, row,
                                                                 point_label(spec, row)))
                                 : fmt::format("{} [point {} ({})]", r.error, row, point_label(spec, row));
  }
  return res;
}

}  // namespace ebcml::spice
