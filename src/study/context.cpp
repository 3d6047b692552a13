#include "study/context.h"

#include "deck/render.h"
#include "spice/pool.h"

namespace ebcml::study {

Context open_context(const GlobalOptions& g) {
  Context ctx;
  ctx.kit = kit::find_kit();
  ctx.corners_file = g.corners_file.empty() ? deck::project_dir() + "/corners.yaml" : g.corners_file;
  ctx.corners = kit::load_corners(ctx.corners_file);
  ctx.engine = std::make_unique<spice::Engine>(
      ctx.kit, cache::Cache(g.cache_dir.empty() ? cache::Cache::default_dir() : g.cache_dir));
  ctx.jobs = g.jobs > 0 ? g.jobs : spice::default_workers();
  return ctx;
}

}  // namespace ebcml::study
