#include "kit/kit.h"

#include <cstdlib>
#include <filesystem>

#include <fmt/format.h>

#include "util/error.h"

namespace fs = std::filesystem;

namespace ebcml::kit {

Kit find_kit(const std::string& pdk_root) {
  std::string base = pdk_root;
  if (base.empty()) {
    const char* env = std::getenv("PDK_ROOT");
    if (!env || !*env) throw Error(609, "PDK_ROOT: not set; point it at the folder holding ihp-sg13g2");
    base = env;
  }
  Kit kit{base, base + "/" + kPdkName};
  if (!fs::is_directory(kit.root)) throw Error(610, fmt::format("{}: kit not found (no such directory)", kit.root));
  for (const std::string& must : {kit.spiceinit(), kit.models_dir() + "/cornerMOSlv.lib",
                                  kit.models_dir() + "/cornerHBT.lib", kit.models_dir() + "/cornerRES.lib",
                                  kit.osdi_dir() + "/psp103.osdi", kit.osdi_dir() + "/r3_cmc.osdi"}) {
    if (!fs::exists(must)) throw Error(611, fmt::format("{}: missing from the kit", must));
  }
  return kit;
}

std::map<std::string, std::string> child_env(const Kit& kit) {
  return {{"PDK", kPdkName}, {"PDK_ROOT", kit.pdk_root}};
}

void stage_spiceinit(const Kit& kit, const std::string& dir) {
  fs::create_directories(dir);
  std::error_code ec;
  fs::copy_file(kit.spiceinit(), fs::path(dir) / ".spiceinit", fs::copy_options::overwrite_existing, ec);
  if (ec) throw Error(612, fmt::format("{}: cannot stage .spiceinit into {}: {}", kit.spiceinit(), dir, ec.message()));
}

}  // namespace ebcml::kit
