#include "kit/kit.h"

#include <cstdlib>
#include <filesystem>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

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
  // ngspice 45 sets its OpenMP thread count from num_threads (staged_spiceinit) and ignores this
  // alone (measured: 2 threads with only OMP_NUM_THREADS=1); it is set for any OpenMP code the
  // OSDI models may bring.
  return {{"PDK", kPdkName}, {"PDK_ROOT", kit.pdk_root}, {"OMP_NUM_THREADS", "1"}};
}

// ngspice loads devices with two OpenMP threads unless told. The pool already runs one ngspice per
// core (-j), and two threads per run spin against each other there: scl_pair.sp pinned to two cores
// took 125 s CPU and 2 min 41 s with two threads, 35 s and 41 s with one (issue 19).
const char* const kSpiceinitAddition =
    "* ErrorBoundCML: one thread per ngspice run (the pool runs one run per core)\nset num_threads=1\n";

std::string staged_spiceinit(const Kit& kit) {
  std::string text = read_file(kit.spiceinit());
  if (!text.empty() && text.back() != '\n') text += '\n';
  return text + kSpiceinitAddition;
}

void stage_spiceinit(const Kit& kit, const std::string& dir) {
  fs::create_directories(dir);
  try {
    write_file_atomic((fs::path(dir) / ".spiceinit").string(), staged_spiceinit(kit));
  } catch (const Error& e) {
    throw Error(612, fmt::format("{}: cannot stage .spiceinit into {}: {}", kit.spiceinit(), dir, e.what()));
  }
}

}  // namespace ebcml::kit
