#include "study/run_deck.h"

#include <filesystem>

#include <fmt/format.h>

#include "deck/render.h"
#include "kit/corner_vars.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::study {

void run_deck(Context& ctx, const RunDeckOptions& o) {
  auto vars = kit::corner_vars(ctx.corner(o.corner));
  for (auto& s : o.sets) {
    auto eq = s.find('=');
    if (eq == std::string::npos || eq == 0) throw Error(fmt::format("--set '{}': expected name=value", s));
    vars[s.substr(0, eq)] = s.substr(eq + 1);
  }
  std::string text = deck::render_file(o.deck, vars);
  std::string name = std::filesystem::path(o.deck).stem().string();
  std::map<std::string, double> meas;
  if (o.no_cache) {
    auto r = ctx.engine->run_uncached(text, name);
    if (!r.ok) throw Error(r.error);
    meas = r.parsed.meas;
  } else {
    meas = ctx.engine->measure(text, name, std::filesystem::absolute(o.deck).parent_path().string());
  }
  if (meas.empty()) throw Error(fmt::format("{}: ran, but printed no measurement", o.deck));
  for (auto& [k, v] : meas) fmt::print("{} = {}\n", k, format_double(v));
}

}  // namespace ebcml::study
