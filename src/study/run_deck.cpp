#include "study/run_deck.h"

#include <filesystem>
#include <map>

#include <fmt/format.h>

#include "deck/render.h"
#include "kit/corner_vars.h"
#include "util/error.h"
#include "util/number_check.h"
#include "util/text.h"

namespace ebcml::study {

void run_deck(Context& ctx, const RunDeckOptions& o) {
  // --set temp_c/vdd/vcc change the corner itself (and so its .temp line in {{models}}) and are
  // held to the checks of corners.yaml; any other name must be a placeholder of the template, and
  // its value, when it reads as a number, is held to defaults::kDeckValue (its unit is the template's).
  kit::Corner corner = ctx.corner(o.corner);
  std::string tpl = read_file(o.deck);
  auto used = deck::placeholders(tpl);
  struct Field {
    double* value;
    defaults::Magnitude m;
  };
  std::map<std::string, Field> corner_fields{{"temp_c", {&corner.temp_c, defaults::kTemperature_C}},
                                             {"vdd", {&corner.vdd_v, defaults::kVoltage_V}},
                                             {"vcc", {&corner.vcc_v, defaults::kVoltage_V}}};
  deck::Vars sets;
  for (auto& s : o.sets) {
    auto eq = s.find('=');
    if (eq == std::string::npos || eq == 0) throw Error(3609, fmt::format("--set '{}': expected name=value", s));
    std::string key = s.substr(0, eq), value = s.substr(eq + 1);
    auto field = corner_fields.find(key);
    bool reaches = used.count(key) || (key == "temp_c" && used.count("models"));
    if (!reaches) throw Error(3610, fmt::format("--set {}: template {} has no placeholder '{}'", s, o.deck, key));
    auto v = read_number(value);
    if (field == corner_fields.end()) {
      if (v) check_number(*v, value, defaults::kDeckValue, "--set " + key);
      sets[key] = value;
      continue;
    }
    if (!v) throw Error(3611, fmt::format("--set {}: '{}' is not a number", s, value));
    check_number(*v, value, field->second.m, "--set " + key);
    *field->second.value = *v;
  }
  kit::check_corner(corner, fmt::format("--set: corner {}", corner.name));
  auto vars = kit::corner_vars(corner);
  for (auto& [k, v] : sets) vars[k] = v;
  std::string text = deck::render(tpl, vars, o.deck);
  std::string name = std::filesystem::path(o.deck).stem().string();
  std::map<std::string, double> meas;
  if (o.no_cache) {
    auto r = ctx.engine->run_uncached(text, name);
    if (!r.ok) throw Error::passed(r.error);
    meas = r.parsed.meas;
  } else {
    meas = ctx.engine->measure(text, name, std::filesystem::absolute(o.deck).parent_path().string());
  }
  if (meas.empty()) throw Error(3612, fmt::format("{}: ran, but printed no measurement", o.deck));
  for (auto& [k, v] : meas) fmt::print("{} = {}\n", k, format_double(v));
}

}  // namespace ebcml::study
