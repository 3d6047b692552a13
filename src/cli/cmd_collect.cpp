// ebcml collect DIR: read the finished jobs of a plan (`ebcml plan DIR <command>`, spice/plan.h)
// into the cache by their keys. Last line: RESULT jobs=<n> finished=<f> not_run=<m> points=<p> failed_points=<e>
#include <fmt/format.h>

#include "cli/commands.h"
#include "spice/plan.h"

namespace ebcml::cli {

void add_collect(CLI::App& app, GlobalOptions& g) {
  auto dir = std::make_shared<std::string>();
  auto* cmd = app.add_subcommand("collect", "read the finished jobs of a plan folder into the cache");
  cmd->add_option("dir", *dir, "the folder `ebcml plan DIR ...` wrote")->required();
  cmd->callback([&g, dir] {
    auto ctx = open_context(g);
    auto r = spice::collect_plan(*dir, ctx.engine->cache());
    fmt::print("RESULT jobs={} finished={} not_run={} points={} failed_points={} decks={}\n", r.jobs, r.finished,
               r.not_run, r.points, r.failed_points, r.decks);
  });
}

}  // namespace ebcml::cli
