#pragma once
// What every subcommand needs: the kit, the corner table, the cache and an engine over them.
#include <memory>
#include <string>
#include <vector>

#include "deck/render.h"
#include "kit/corner.h"
#include "spice/engine.h"

namespace ebcml::cli {

struct GlobalOptions {
  std::string cache_dir;     // "" -> Cache::default_dir()
  std::string corners_file;  // "" -> <project>/corners.yaml
  int jobs = 0;              // 0 -> default_workers()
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

Context open_context(const GlobalOptions& g);

// Deck variables every template may use: models (the corner's .lib/.temp lines), vdd, vcc, temp_c,
// corner, cells_dir.
deck::Vars corner_vars(const kit::Corner& c);

}  // namespace ebcml::cli
