// ebcml run DECK.sp: render a deck template for a corner, run it (or read it from the cache) and
// print its measurements.
#include <filesystem>

#include <fmt/format.h>

#include "cli/commands.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::cli {

void add_run(CLI::App& app, GlobalOptions& g) {
  struct Opts {
    std::string deck;
    std::string corner = "tt_1p20V_25C";
    std::vector<std::string> sets;
    bool no_cache = false;
  };
  auto o = std::make_shared<Opts>();
  auto* cmd = app.add_subcommand("run", "render DECK.sp for a corner, run ngspice, print its measurements");
  cmd->add_option("deck", o->deck, "deck template ({{name}} placeholders)")->required();
  cmd->add_option("--corner", o->corner, "corner name from corners.yaml");
  cmd->add_option("--set", o->sets, "placeholder value, name=value (repeatable)");
  cmd->add_flag("--no-cache", o->no_cache, "run even when the deck is cached");
  cmd->callback([&g, o] {
    auto ctx = open_context(g);
    auto vars = corner_vars(ctx.corner(o->corner));
    for (auto& s : o->sets) {
      auto eq = s.find('=');
      if (eq == std::string::npos || eq == 0) throw Error(fmt::format("--set '{}': expected name=value", s));
      vars[s.substr(0, eq)] = s.substr(eq + 1);
    }
    std::string text = deck::render_file(o->deck, vars);
    std::string name = std::filesystem::path(o->deck).stem().string();
    std::map<std::string, double> meas;
    if (o->no_cache) {
      auto r = ctx.engine->run_uncached(text, name);
      if (!r.ok) throw Error(r.error);
      meas = r.parsed.meas;
    } else {
      meas = ctx.engine->measure(text, name, std::filesystem::absolute(o->deck).parent_path().string());
    }
    if (meas.empty()) throw Error(fmt::format("{}: ran, but printed no measurement", o->deck));
    for (auto& [k, v] : meas) fmt::print("{} = {}\n", k, format_double(v));
  });
}

}  // namespace ebcml::cli
