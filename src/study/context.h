#pragma once
// What every subcommand needs: the kit, the corner table, the cache and an engine over them.
#include <memory>
#include <string>
#include <vector>

#include "defaults.h"
#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::study {

struct GlobalOptions {
  std::string cache_dir;     // "" -> Cache::default_dir()
  std::string corners_file;  // "" -> <project>/corners.yaml
  int jobs = 0;              // 0 -> default_workers(); checked positive when given
  std::string plan_dir;      // `ebcml plan DIR <command>`: write jobs instead of running (spice/plan.h)
};

struct Context {
  kit::Kit kit;
  std::vector<kit::Corner> corners;
  std::string corners_file;
  std::unique_ptr<spice::Engine> engine;
  int jobs = 1;

  const kit::Corner& corner(const std::string& name) const { return kit::find_corner(corners, name, corners_file); }
};

// Loads the kit and corners and probes the cache folder (writable, before any simulation runs).
Context open_context(const GlobalOptions& g);

}  // namespace ebcml::study
