#include "study/context.h"

#include "deck/render.h"
#include "spice/plan.h"
#include "spice/pool.h"

namespace ebcml::study {

Context open_context(const GlobalOptions& g) {
  Context ctx;
  ctx.kit = kit::find_kit();
  ctx.corners_file = g.corners_file.empty() ? deck::project_dir() + "/corners.yaml" : g.corners_file;
  ctx.corners = kit::load_corners(ctx.corners_file);
  cache::Cache cache(g.cache_dir.empty() ? cache::Cache::default_dir() : g.cache_dir);
  cache.probe_writable();
  ctx.engine = std::make_unique<spice::Engine>(ctx.kit, std::move(cache));
  ctx.jobs = g.jobs > 0 ? g.jobs : spice::default_workers();
  if (!g.plan_dir.empty()) ctx.engine->set_planner(std::make_shared<spice::Planner>(g.plan_dir, ctx.kit));
  return ctx;
}

}  // namespace ebcml::study
