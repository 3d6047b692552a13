#include "kit/corner.h"

#include <set>

#include <fmt/format.h>


#include "util/error.h"
#include "util/yaml.h"

namespace ebcml::kit {

namespace {

const std::set<std::string> kMos = {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"};
const std::set<std::string> kHbt = {"hbt_typ", "hbt_bcs", "hbt_wcs"};
const std::set<std::string> kRes = {"res_typ", "res_bcs", "res_wcs"};

std::string section(const YAML::Node& n, const char* key, const std::set<std::string>& allowed,
                    const std::string& where) {
  if (!n[key]) throw Error(601, fmt::format("{}: missing '{}'", where, key));
  auto v = n[key].as<std::string>();
  if (!allowed.count(v)) throw Error(602, fmt::format("{}: '{}' is not a kit section for {}", where, v, key));
  return v;
}


}  // namespace

void check_corner(const Corner& c, const std::string& where) {
  if (c.temp_c < kTempMinC || c.temp_c > kTempMaxC)  // gate: corner.temperature
    throw Error(603, fmt::format("{}: temperature {} C outside {}..{} C", where, c.temp_c, kTempMinC, kTempMaxC));
  // gate: corner.supply
  if (c.vdd_v <= 0 || c.vcc_v <= 0) throw Error(604, fmt::format("{}: supplies must be positive", where));
}

std::vector<Corner> load_corners(const std::string& yaml_path) {
  YAML::Node root = load_yaml(yaml_path, "corners file");
  if (!root["corners"] || !root["corners"].IsMap())
    throw Error(605, fmt::format("{}: no 'corners' map", yaml_path));
  std::vector<Corner> out;
  for (const auto& kv : root["corners"]) {
    Corner c;
    c.name = kv.first.as<std::string>();
    std::string where = fmt::format("{}: corner {}", yaml_path, c.name);
    const auto& n = kv.second;
    c.mos = section(n, "mos", kMos, where);
    c.hbt = section(n, "hbt", kHbt, where);
    c.res = section(n, "res", kRes, where);
    c.temp_c = yaml_number(n, "temp_c", where, defaults::kTemperature_C);
    c.vdd_v = yaml_number(n, "vdd", where, defaults::kVoltage_V);
    c.vcc_v = yaml_number(n, "vcc", where, defaults::kVoltage_V);
    check_corner(c, where);
    out.push_back(c);
  }
  return out;
}

const Corner& find_corner(const std::vector<Corner>& corners, const std::string& name, const std::string& yaml_path) {
  for (const auto& c : corners)
    if (c.name == name) return c;
  std::string known;
  for (const auto& c : corners) known += (known.empty() ? "" : " ") + c.name;
  throw Error(606, fmt::format("{}: unknown corner '{}' (known: {})", yaml_path, name, known));
}

std::string model_lines(const Corner& c) {
  // warn=1 makes the kit's models report leaving their ratings (vce_max of npn13G2, the PSP and
  // r3_cmc limits); the runner turns such a report into a failed run, never a number.
  return fmt::format(".lib cornerMOSlv.lib {}\n.lib cornerHBT.lib {}\n.lib cornerRES.lib {}\n.temp {}\n.option warn=1\n",
                     c.mos, c.hbt, c.res, c.temp_c);
}

}  // namespace ebcml::kit
