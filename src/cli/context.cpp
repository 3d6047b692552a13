#include "cli/context.h"

#include "spice/plan.h"
#include "spice/pool.h"
#include "util/text.h"

namespace ebcml::cli {

Context open_context(const GlobalOptions& g) {
  Context ctx;
  ctx.kit = kit::find_kit();
  ctx.corners_file = g.corners_file.empty() ? deck::project_dir() + "/corners.yaml" : g.corners_file;
  ctx.corners = kit::load_corners(ctx.corners_file);
  ctx.engine = std::make_unique<spice::Engine>(
      ctx.kit, cache::Cache(g.cache_dir.empty() ? cache::Cache::default_dir() : g.cache_dir));
  ctx.jobs = g.jobs > 0 ? g.jobs : spice::default_workers();
  if (!g.plan_dir.empty()) ctx.engine->set_planner(std::make_shared<spice::Planner>(g.plan_dir, ctx.kit));
  return ctx;
}

deck::Vars corner_vars(const kit::Corner& c) {
  return {{"models", kit::model_lines(c)},
          {"vdd", format_double(c.vdd_v)},
          {"vcc", format_double(c.vcc_v)},
          {"temp_c", format_double(c.temp_c)},
          {"corner", c.name},
          {"cells_dir", deck::project_dir() + "/cells"}};
}

}  // namespace ebcml::cli
